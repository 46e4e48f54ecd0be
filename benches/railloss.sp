* ----------------------------------------------------------------------------
* railloss.sp  rail lost for 1 ms while running
* ----------------------------------------------------------------------------
.include ../top/iref_top.spice
.include fixture.spice
.param tfall=10n
.csparam vdd_c = {vdd}
Xdut VDDIO VDD 0 EN RANGE out0 out1 out2 out3 iref_top
Xl0 out0 vload bench_load
Xl1 out1 vload bench_load
Xl2 out2 vload bench_load
Xl3 out3 vload bench_load

* Rail up in 1 us at 5 us, EN and VDD held high throughout, low range. From 60 us the rail falls
* to 0 V in {tfall}, stays off for 1 ms and returns in 300 ns: long enough for every capacitor of
* the start-up to leak away, and a return too slow for the edge presets alone.
Vrail vrail_src 0 pwl(0 0 5u 0 6u {vdd} 60u {vdd} {60u + tfall} 0 1060.3u 0 1060.6u {vdd})
Vcore vcore_src 0 pwl(0 0 1u {vcore})
Ven en_logic 0 pwl(0 0 1u {vcore})
Vrg range_logic 0 0

.control
save i(v.xl0.vs) i(v.xl1.vs) i(v.xl2.vs) i(v.xl3.vs) v(VDDIO)
tran 20n 1100u 0 50n
set wr_singlescale
set wr_vecnames
let vrail = v(VDDIO)
let iout0 = i(v.xl0.vs)
let iout1 = i(v.xl1.vs)
let iout2 = i(v.xl2.vs)
let iout3 = i(v.xl3.vs)
wrdata railloss.txt vrail iout0 iout1 iout2 iout3

* the loss from 60 us, judged to 1100 us against the value before it; main_low's band
echo "vdd $&vdd_c" > railloss.par
echo "band_pct 1" >> railloss.par
echo "ref_window 5e-6" >> railloss.par
echo "dip loss 60e-6 1100e-6" >> railloss.par
echo "final_min 1.6e-6" >> railloss.par
echo "final_max 2.4e-6" >> railloss.par
.endc
.end
