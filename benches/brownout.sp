* ----------------------------------------------------------------------------
* brownout.sp  slow rail sag to {vlow} while running
* ----------------------------------------------------------------------------
.include ../top/iref_top.spice
.include fixture.spice
.param vlow=1.0
.csparam vdd_c = {vdd}
Xdut VDDIO VDD 0 EN RANGE out0 out1 out2 out3 iref_top
Xl0 out0 vload bench_load
Xl1 out1 vload bench_load
Xl2 out2 vload bench_load
Xl3 out3 vload bench_load

* Rail up in 1 us at 5 us, EN and VDD held high throughout, low range. From 60 us the rail falls to
* {vlow} in 100 us, stays there 100 us and returns to {vdd} in 300 us: slow enough that no node is
* kicked by the rail's edges, so the start-up alone has to find the core dead or alive.
Vrail vrail_src 0 pwl(0 0 5u 0 6u {vdd} 60u {vdd} 160u {vlow} 260u {vlow} 560u {vdd})
Vcore vcore_src 0 pwl(0 0 1u {vcore})
Ven en_logic 0 pwl(0 0 1u {vcore})
Vrg range_logic 0 0

.control
save i(v.xl0.vs) i(v.xl1.vs) i(v.xl2.vs) i(v.xl3.vs) v(VDDIO)
tran 20n 600u 0 50n
set wr_singlescale
set wr_vecnames
let vrail = v(VDDIO)
let iout0 = i(v.xl0.vs)
let iout1 = i(v.xl1.vs)
let iout2 = i(v.xl2.vs)
let iout3 = i(v.xl3.vs)
wrdata brownout.txt vrail iout0 iout1 iout2 iout3

* the sag from 60 us, judged to 600 us against the value before it; main_low's band
echo "vdd $&vdd_c" > brownout.par
echo "band_pct 1" >> brownout.par
echo "ref_window 5e-6" >> brownout.par
echo "dip sag 60e-6 600e-6" >> brownout.par
echo "final_min 1.6e-6" >> brownout.par
echo "final_max 2.4e-6" >> brownout.par
.endc
.end
