* drift: the whole circuit, temperature swept -40 to 125 C in the deck (DC, each point from the last),
* low range and then high range. Prints (through meas/post.tcl) drift_low_pct and drift_high_pct,
* (max - min) / I(27 C) of the four-output mean; no figure where an output leaves 0.6 to 1.5 V or the
* core has not started at either end.
.include ../top/iref_top.spice
.include fixture.spice
.csparam vcore_c = {vcore}
Xdut VDDIO VDD 0 EN RANGE out0 out1 out2 out3 iref_top
Xl0 out0 vload bench_load
Xl1 out1 vload bench_load
Xl2 out2 vload bench_load
Xl3 out3 vload bench_load
Vrail vrail_src 0 {vdd}
Vcore vcore_src 0 {vcore}
Ven en_logic 0 {vcore}
Vrg range_logic 0 0
.control
* the operating point by a 100 us transient with the supplies on (ngspice's optran): Newton alone does
* not converge for the whole circuit, and the default 10 us transient leaves the loop unsettled
optran 1 1 1 100n 100u 0
dc temp -40 125 5
alter vrg dc = $&vcore_c
dc temp -40 125 5
set wr_singlescale
set wr_vecnames
let il0 = dc1.i(v.xl0.vs)
let il1 = dc1.i(v.xl1.vs)
let il2 = dc1.i(v.xl2.vs)
let il3 = dc1.i(v.xl3.vs)
let ih0 = dc2.i(v.xl0.vs)
let ih1 = dc2.i(v.xl1.vs)
let ih2 = dc2.i(v.xl2.vs)
let ih3 = dc2.i(v.xl3.vs)
let vl0 = dc1.v(out0)
let vl1 = dc1.v(out1)
let vl2 = dc1.v(out2)
let vl3 = dc1.v(out3)
let vh0 = dc2.v(out0)
let vh1 = dc2.v(out1)
let vh2 = dc2.v(out2)
let vh3 = dc2.v(out3)
let va_l = dc1.v(xdut.xloop.va)
let va_h = dc2.v(xdut.xloop.va)
wrdata drift.txt il0 il1 il2 il3 ih0 ih1 ih2 ih3 vl0 vl1 vl2 vl3 vh0 vh1 vh2 vh3 va_l va_h
echo "tref 27" > drift.par
echo "win_lo 0.6" >> drift.par
echo "win_hi 1.5" >> drift.par
echo "# started: VA is VBE(Q1), about 0.75 V at -40 C and 0.53 V at 125 C" >> drift.par
echo "va_min_cold 0.65" >> drift.par
echo "va_max_cold 0.85" >> drift.par
echo "va_min_hot 0.45" >> drift.par
echo "va_max_hot 0.62" >> drift.par
.endc
.end
