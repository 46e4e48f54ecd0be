* ----------------------------------------------------------------------------
* line_dc.ctl  rail sweeps of the line benches
* ----------------------------------------------------------------------------
* the rail swept from 3.6 V down to 2.7 V, each point from the last
dc vrail 3.6 2.7 -0.05
let i0 = i(v.xl0.vs)
let i1 = i(v.xl1.vs)
let i2 = i(v.xl2.vs)
let i3 = i(v.xl3.vs)
let v0 = v(out0)
let v1 = v(out1)
let v2 = v(out2)
let v3 = v(out3)
let kick = v(xdut.xloop.xsu.kon) - v(xdut.xloop.xsu.koff)
let sense = v(xdut.xloop.va) - v(xdut.xloop.xsu.v3)
let dv = v(xdut.xloop.va) - v(xdut.xloop.vb)
wrdata @table@.txt i0 i1 i2 i3 v0 v1 v2 v3 kick sense dv
