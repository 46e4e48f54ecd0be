* psr: supply rejection, a 1 V AC signal on the rail, small-signal, both ranges; each output on its
* load's own fixed supply. PSR = (dV/V) / (dI/I) in dB at 1 MHz (the specification's stretch row).
* Prints (through meas/post.tcl) psr_low_db and psr_high_db.
.include ../top/iref_top.spice
.include fixture.spice
.csparam vdd_c = {vdd}
.csparam vcore_c = {vcore}
Xdut VDDIO VDD 0 EN RANGE out0 out1 out2 out3 iref_top
Xl0 out0 vload bench_load
Xl1 out1 vload bench_load
Xl2 out2 vload bench_load
Xl3 out3 vload bench_load
Vrail vrail_src 0 dc {vdd} ac 1
Vcore vcore_src 0 {vcore}
Ven en_logic 0 {vcore}
Vrg range_logic 0 0
* operating-point guesses (a self-biased loop and two latches have more than one solution)
.nodeset v(xdut.xloop.va)=0.7 v(xdut.xloop.vb)=0.7 v(xdut.xloop.ota_out)=0.7 v(xdut.xloop.pg)={vdd-0.9}
+ v(xdut.xloop.en_hv)={vdd} v(xdut.xloop.enb_hv)=0 v(xdut.xloop.ng)=0.68 v(xdut.xloop.ncas)=1.0 v(xdut.xloop.rng_hv)=0 v(xdut.xloop.rngb_hv)={vdd}
* operating-point aid: 10 GOhm from every node to ground (0.1 nA at 1 V, far below any figure here);
* without it the full circuit's DC operating point does not converge
.option rshunt=1e10 itl1=1000
.control
set wr_singlescale
set wr_vecnames
op
let idc_l = i(v.xl0.vs)
let va_l = v(xdut.xloop.va)
ac dec 20 1k 10meg
let iout = i(v.xl0.vs)
wrdata psr_low.txt iout
alter vrg dc = $&vcore_c
op
let idc_h = i(v.xl0.vs)
let va_h = v(xdut.xloop.va)
ac dec 20 1k 10meg
let iout = i(v.xl0.vs)
wrdata psr_high.txt iout
let il = op1.idc_l
let ih = op2.idc_h
echo "vdd $&vdd_c" > psr.par
echo "idc_low $&il" >> psr.par
echo "idc_high $&ih" >> psr.par
echo "fpsr 1e6" >> psr.par
print op1.va_l op2.va_h
.endc
.end
