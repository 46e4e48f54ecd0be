* ----------------------------------------------------------------------------
* rangepulse.sp  short RANGE pulses on a settled IP
* ----------------------------------------------------------------------------
.include ../top/iref_top.spice
.include fixture.spice
.param polarity=0
Xdut VDDIO VDD 0 EN RANGE out0 out1 out2 out3 iref_top
Xl0 out0 vload bench_load
Xl1 out1 vload bench_load
Xl2 out2 vload bench_load
Xl3 out3 vload bench_load
.csparam polarity_c = {polarity}

* rails, EN at 12 us in the other range, settled there by 50 us, then the base range from 50 us;
* pulses into the other range of 1, 3 and 10 us at 90, 130 and 170 us
.param base = {polarity > 0.5 ? vcore : 0}
.param other = {polarity > 0.5 ? 0 : vcore}
Vrail vrail_src 0 pwl(0 0 1u 0 11u {vdd})
Vcore vcore_src 0 pwl(0 0 2u {vcore})
Ven en_logic 0 pwl(0 0 12u 0 12.02u {vcore})
Vrg range_logic 0 pwl(0 0 2u {other} 50u {other} 50.02u {base}
+ 90u {base} 90.02u {other} 91u {other} 91.02u {base}
+ 130u {base} 130.02u {other} 133u {other} 133.02u {base}
+ 170u {base} 170.02u {other} 180u {other} 180.02u {base})

.control
save i(v.xl0.vs) i(v.xl1.vs) i(v.xl2.vs) i(v.xl3.vs) v(out0) v(out1) v(out2) v(out3)
tran 20n 210u 0 50n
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
wrdata rangepulse.txt iout0 iout1 iout2 iout3 vout0 vout1 vout2 vout3

* the other range settled, the base range before each pulse, each pulse (lead, trail, next event)
echo "other_a 40e-6" > rangepulse.par
echo "other_b 50e-6" >> rangepulse.par
echo "pre_window 10e-6" >> rangepulse.par
echo "pulse 90e-6 91e-6 130e-6" >> rangepulse.par
echo "pulse 130e-6 133e-6 170e-6" >> rangepulse.par
echo "pulse 170e-6 180e-6 210e-6" >> rangepulse.par
echo "band_pct 1" >> rangepulse.par
echo "win_lo 0.6" >> rangepulse.par
echo "win_hi 1.5" >> rangepulse.par
echo "low_min 1.6e-6" >> rangepulse.par
echo "low_max 2.4e-6" >> rangepulse.par
echo "high_min 8.0e-6" >> rangepulse.par
echo "high_max 12.0e-6" >> rangepulse.par
echo "base_high $&polarity_c" >> rangepulse.par
.endc
.end
