* ----------------------------------------------------------------------------
* ratio.sp  high-to-low range ratio
* ----------------------------------------------------------------------------
* The whole circuit with nominal devices, both ranges in one transient.
* Prints (through meas/post.tcl) ratio = sum of the four high-range outputs over the sum of the four
* low-range outputs; no figure where an output leaves 0.6 to 1.5 V or the core has not started.
.include ../top/iref_top.spice
.include fixture.spice
Xdut VDDIO VDD 0 EN RANGE out0 out1 out2 out3 iref_top
Xl0 out0 vload bench_load
Xl1 out1 vload bench_load
Xl2 out2 vload bench_load
Xl3 out3 vload bench_load
Vrail vrail_src 0 pwl(0 0 1u 0 11u {vdd})
Vcore vcore_src 0 pwl(0 0 2u {vcore})
Ven en_logic 0 pwl(0 0 12u 0 12.02u {vcore})
Vrg range_logic 0 pwl(0 0 50u 0 50.02u {vcore})
.control
save i(v.xl0.vs) i(v.xl1.vs) i(v.xl2.vs) i(v.xl3.vs) v(out0) v(out1) v(out2) v(out3) v(xdut.xloop.va) v(xdut.xloop.xsu.kon) v(xdut.xloop.xsu.koff) v(xdut.xloop.xsu.v3)
tran 20n 90u 0 50n
set wr_singlescale
set wr_vecnames
let iout0 = i(v.xl0.vs)
let iout1 = i(v.xl1.vs)
let iout2 = i(v.xl2.vs)
let iout3 = i(v.xl3.vs)
let vout0 = v(out0)
let vout1 = v(out1)
let vout2 = v(out2)
let vout3 = v(out3)
let kick = v(xdut.xloop.xsu.kon) - v(xdut.xloop.xsu.koff)
let sense = v(xdut.xloop.va) - v(xdut.xloop.xsu.v3)
wrdata ratio.txt iout0 iout1 iout2 iout3 vout0 vout1 vout2 vout3 kick sense
echo "# windows: low range settled by 40 us (EN at 12 us), high range by 80 us (RANGE at 50 us)" > ratio.par
echo "t_low_a 40e-6" >> ratio.par
echo "t_low_b 50e-6" >> ratio.par
echo "t_high_a 80e-6" >> ratio.par
echo "t_high_b 90e-6" >> ratio.par
echo "win_lo 0.6" >> ratio.par
echo "win_hi 1.5" >> ratio.par
.endc
.end
