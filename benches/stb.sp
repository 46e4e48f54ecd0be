* stb: loop gain of the OTA loop, broken between the OTA output (OTA_OUT) and the driver gate (MD_G),
* the two ports of iref_loop (so no wiring is copied), by Tian's method: a voltage injection and a
* current injection at the break, two AC runs, combined as T = (Tv Ti - 1) / (Tv + Ti + 2).
* Prints (through meas/post.tcl) pm_deg, gm_db and ugf_khz.
.include ../top/iref_top.spice
.include fixture.spice
Xdut VDDIO VDD 0 EN RANGE out0 out1 out2 out3 oo mdg iref_loop
Xl0 out0 vload bench_load
Xl1 out1 vload bench_load
Xl2 out2 vload bench_load
Xl3 out3 vload bench_load
Vrail vrail_src 0 {vdd}
Vcore vcore_src 0 {vcore}
Ven en_logic 0 {vcore}
Vrg range_logic 0 {vcore}
* the probe: Vi from the OTA output (oo) to the driver gate (mdg); Ii into the OTA output
Vi mdg oo dc 0 ac 1
Ii 0 oo dc 0 ac 0
* operating-point guesses (a self-biased loop and two latches have more than one solution)
.nodeset v(xdut.va)=0.7 v(xdut.vb)=0.7 v(oo)=0.7 v(mdg)=0.7 v(xdut.pg)={vdd-0.9}
+ v(xdut.en_hv)={vdd} v(xdut.enb_hv)=0 v(xdut.ng)=0.68 v(xdut.ncas)=1.0 v(xdut.rng_hv)={vdd} v(xdut.rngb_hv)=0
* operating-point aid: 10 GOhm from every node to ground (0.1 nA at 1 V, far below any figure here);
* without it the full circuit's DC operating point does not converge
.option rshunt=1e10 itl1=1000
.control
op
let va_op = v(xdut.va)
let dv_op = (v(xdut.va) - v(xdut.vb)) * 1e3
print va_op dv_op
ac dec 20 10 1g
let v_oo = v(oo)
let v_md = v(mdg)
alter vi acmag = 0
alter ii acmag = 1
ac dec 20 10 1g
let ib = -i(vi)
let ia = 1 - ib
let tv = -ac1.v_oo / ac1.v_md
let ti = ia / ib
let t = (tv * ti - 1) / (tv + ti + 2)
set wr_singlescale
set wr_vecnames
wrdata stb.txt t
.endc
.end
