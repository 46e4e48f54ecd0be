* ----------------------------------------------------------------------------
* mismatch.sp  output matching, one sample a run
* ----------------------------------------------------------------------------
* The whole circuit, one mismatch sample a run (signoff draws the seed): low range to 50 us, then
* high. Prints (through meas/post.tcl) dev0_pct..dev3_pct, each output's deviation from the
* four-output mean, mean_ua, the mean itself (DR2: a stalled core moves all four alike), and each
* output's range ratio against its unit count.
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
tran 20n 100u 0 50n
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
wrdata mismatch.txt iout0 iout1 iout2 iout3 vout0 vout1 vout2 vout3 kick sense
echo "t_a 40e-6" > mismatch.par
echo "t_b 50e-6" >> mismatch.par
echo "t_high_a 90e-6" >> mismatch.par
echo "t_high_b 100e-6" >> mismatch.par
echo "win_lo 0.6" >> mismatch.par
echo "win_hi 1.5" >> mismatch.par
.endc
.end
