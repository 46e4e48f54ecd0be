* ------------------------------------------------------------------
* loopopen.sp  start-up release with the OTA loop open
* ------------------------------------------------------------------
.include ../top/iref_top.spice
.include fixture.spice
Xdut VDDIO VDD 0 EN RANGE out0 out1 out2 out3 oo mdg iref_loop
Xl0 out0 vload bench_load
Xl1 out1 vload bench_load
Xl2 out2 vload bench_load
Xl3 out3 vload bench_load
Vrail vrail_src 0 pwl(0 0 5u 0 6u {vdd})
Vcore vcore_src 0 pwl(0 0 1u {vcore})
Ven en_logic 0 pwl(0 0 1u {vcore})
Vrg range_logic 0 0

* Forced core current: a copy of the driver MD (two 4u/4u units) carries a ramp of 0 to 3.2 uA
* from 20 us to 220 us, and an ideal buffer puts its gate voltage on MD_G, so that the kick's
* current flows into the bench and not into the core. OTA_OUT is left to the OTA and CC.
Iramp vrep_src vrep pwl(0 0 20u 0 220u 3.2u)
Vrep_src vrep_src 0 3.6
XMR1 vrep vrep 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
XMR2 vrep vrep 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
Ebuf mdg 0 vrep 0 1

* OTA input offset, 3 sigma, from the kit's mismatch figures: PMOS pair 10u / 4u at 4.5 mV um
* per device, NMOS load 4u / 4u at 7 mV um referred to the input with a gain of 1 (gm of the
* load never exceeds gm of the pair in weak inversion), each pair a difference of two devices.
.param sig_pair = {sqrt(2) * 4.5e-3 / sqrt(10 * 4)}
.param sig_load = {sqrt(2) * 7e-3 / sqrt(4 * 4)}
.csparam off3s = {3 * sqrt(sig_pair * sig_pair + sig_load * sig_load)}
.csparam vdd_c = {vdd}

.control
save i(v.xl0.vs) i(v.xl1.vs) i(v.xl2.vs) i(v.xl3.vs) v(xdut.va) v(xdut.vb) v(xdut.xsu.v3)
+ v(xdut.xsu.koff) v(VDDIO)
tran 20n 230u 0 50n

set wr_singlescale
set wr_vecnames
let vrail = v(VDDIO)
let iout0 = i(v.xl0.vs)
let iout1 = i(v.xl1.vs)
let iout2 = i(v.xl2.vs)
let iout3 = i(v.xl3.vs)
let va = v(xdut.va)
let vb = v(xdut.vb)
let v3 = v(xdut.xsu.v3)
let koff = v(xdut.xsu.koff)
wrdata loopopen.txt vrail iout0 iout1 iout2 iout3 va vb v3 koff

let off3s_mv = off3s * 1e3
echo "vdd $&vdd_c" > loopopen.par
echo "offset3s_mv $&off3s_mv" >> loopopen.par
echo "t_sweep 20e-6" >> loopopen.par
.endc
.end
