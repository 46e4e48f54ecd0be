* ----------------------------------------------------------------------------
* rangechange.sp  RANGE switched both ways while running
* ----------------------------------------------------------------------------
.include ../top/iref_top.spice
.include fixture.spice
Xdut VDDIO VDD 0 EN RANGE out0 out1 out2 out3 iref_top
Xl0 out0 vload bench_load
Xl1 out1 vload bench_load
Xl2 out2 vload bench_load
Xl3 out3 vload bench_load
.csparam vdd_c = {vdd}

* rails, EN at 12 us, RANGE up at 60 us and down at 100 us
Vrail vrail_src 0 pwl(0 0 1u 0 11u {vdd})
Vcore vcore_src 0 pwl(0 0 2u {vcore})
Ven en_logic 0 pwl(0 0 12u 0 12.02u {vcore})
Vrg range_logic 0 pwl(0 0 60u 0 60.02u {vcore} 100u {vcore} 100.02u 0)

.control
save i(v.xl0.vs) i(v.xl1.vs) i(v.xl2.vs) i(v.xl3.vs) v(out0) v(out1) v(out2) v(out3)
tran 20n 140u 0 50n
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
wrdata rangechange.txt iout0 iout1 iout2 iout3 vout0 vout1 vout2 vout3

* edges and steady windows, main's bands, the settling band
echo "t_up 60e-6" > rangechange.par
echo "t_down 100e-6" >> rangechange.par
echo "low_a 50e-6" >> rangechange.par
echo "low_b 60e-6" >> rangechange.par
echo "high_a 90e-6" >> rangechange.par
echo "high_b 100e-6" >> rangechange.par
echo "end_a 130e-6" >> rangechange.par
echo "end_b 140e-6" >> rangechange.par
echo "low_min 1.6e-6" >> rangechange.par
echo "low_max 2.4e-6" >> rangechange.par
echo "high_min 8.0e-6" >> rangechange.par
echo "high_max 12.0e-6" >> rangechange.par
echo "band_pct 1" >> rangechange.par
echo "win_lo 0.6" >> rangechange.par
echo "win_hi 1.5" >> rangechange.par
.endc
.end
