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
.control
* the operating point by a 100 us transient with the supplies on (ngspice's optran): Newton alone does
* not converge for the whole circuit, and the default 10 us transient leaves the loop unsettled
optran 1 1 1 100n 100u 0
set wr_singlescale
set wr_vecnames
op
let idc_l = i(v.xl0.vs)
let va_l = v(xdut.xloop.va)
let dv_l = abs(v(xdut.xloop.va) - v(xdut.xloop.vb)) * 1e3
ac dec 20 1k 10meg
let iout = i(v.xl0.vs)
* judged only about a settled operating point: VA and VB within 2 mV (the OTA's job)
if op1.dv_l < 2
  wrdata psr_low.txt iout
else
  echo "psr: the low-range operating point is not settled: no table, no figure"
end
alter vrg dc = $&vcore_c
op
let idc_h = i(v.xl0.vs)
let va_h = v(xdut.xloop.va)
let dv_h = abs(v(xdut.xloop.va) - v(xdut.xloop.vb)) * 1e3
ac dec 20 1k 10meg
let iout = i(v.xl0.vs)
if op2.dv_h < 2
  wrdata psr_high.txt iout
else
  echo "psr: the high-range operating point is not settled: no table, no figure"
end
let il = op1.idc_l
let ih = op2.idc_h
echo "vdd $&vdd_c" > psr.par
echo "idc_low $&il" >> psr.par
echo "idc_high $&ih" >> psr.par
echo "fpsr 1e6" >> psr.par
print op1.va_l op2.va_h
.endc
.end
