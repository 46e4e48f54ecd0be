* ----------------------------------------------------------------------------
* line_sweep.spi  rail sweeps of the line benches, both ranges
* ----------------------------------------------------------------------------
.control
* the operating point by a 100 us transient with the supplies on (ngspice's optran): Newton alone does
* not converge for the whole circuit, and the default 10 us transient leaves the loop unsettled
optran 1 1 1 100n 100u 0
dc vrail 3.6 2.7 -0.05
alter vrg dc = $&vcore_c
dc vrail 3.6 2.7 -0.05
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
let kick_l = dc1.v(xdut.xloop.xsu.kon) - dc1.v(xdut.xloop.xsu.koff)
let kick_h = dc2.v(xdut.xloop.xsu.kon) - dc2.v(xdut.xloop.xsu.koff)
let sense_l = dc1.v(xdut.xloop.va) - dc1.v(xdut.xloop.xsu.v3)
let sense_h = dc2.v(xdut.xloop.va) - dc2.v(xdut.xloop.xsu.v3)
let dv_l = dc1.v(xdut.xloop.va) - dc1.v(xdut.xloop.vb)
let dv_h = dc2.v(xdut.xloop.va) - dc2.v(xdut.xloop.vb)
wrdata line.txt il0 il1 il2 il3 ih0 ih1 ih2 ih3 vl0 vl1 vl2 vl3 vh0 vh1 vh2 vh3 kick_l kick_h sense_l sense_h dv_l dv_h
echo "vref 3.3" > line.par
echo "win_lo 0.6" >> line.par
echo "win_hi 1.5" >> line.par
.endc
