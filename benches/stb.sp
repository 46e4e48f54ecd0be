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
.control
* the operating point by a 100 us transient with the supplies on (ngspice's optran): Newton alone does
* not converge for the whole circuit, and the default 10 us transient leaves the loop unsettled
optran 1 1 1 100n 100u 0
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
* the loop is judged only about a settled operating point: VA and VB within 2 mV (the OTA's job)
if abs(op1.dv_op) < 2
  wrdata stb.txt t
else
  echo "stb: the operating point is not settled (v(va) - v(vb) beyond 2 mV): no table, no figure"
end
.endc
.end
