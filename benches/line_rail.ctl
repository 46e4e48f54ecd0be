* ----------------------------------------------------------------------------
* line_rail.ctl  rail steps of the line benches
* ----------------------------------------------------------------------------
* The rail steps down from 3.6 V to 2.7 V in 50 mV, each step a 5 us ramp and a 45 us hold, and
* each point is read at the end of its hold. A DC sweep is not used: the loop has a second DC
* solution with the core off, and at ss_2v7_m40c a sweep fell onto it (doc/failures.md, 37).

* supplies, EN and RANGE held at their DC values
alter @vcore[pwl] = [ 0 $&vcore_c 1 $&vcore_c ]
alter @ven[pwl]   = [ 0 $&vcore_c 1 $&vcore_c ]
alter @vrg[pwl]   = [ 0 $&range_c 1 $&range_c ]

* rail steps, one point every 50 us
alter @vrail[pwl] = [
+    0u 3.60     5u 3.55    50u 3.55    55u 3.50   100u 3.50   105u 3.45
+  150u 3.45   155u 3.40   200u 3.40   205u 3.35   250u 3.35   255u 3.30
+  300u 3.30   305u 3.25   350u 3.25   355u 3.20   400u 3.20   405u 3.15
+  450u 3.15   455u 3.10   500u 3.10   505u 3.05   550u 3.05   555u 3.00
+  600u 3.00   605u 2.95   650u 2.95   655u 2.90   700u 2.90   705u 2.85
+  750u 2.85   755u 2.80   800u 2.80   805u 2.75   850u 2.75   855u 2.70 ]
tran 50u 900u 0 1u
linearize

* table
let vdd   = v(vrail_src)
let i0    = i(v.xl0.vs)
let i1    = i(v.xl1.vs)
let i2    = i(v.xl2.vs)
let i3    = i(v.xl3.vs)
let v0    = v(out0)
let v1    = v(out1)
let v2    = v(out2)
let v3    = v(out3)
let kick  = v(xdut.xloop.xsu.kon) - v(xdut.xloop.xsu.koff)
let sense = v(xdut.xloop.va) - v(xdut.xloop.xsu.v3)
let dv    = v(xdut.xloop.va) - v(xdut.xloop.vb)
wrdata @table@.txt vdd i0 i1 i2 i3 v0 v1 v2 v3 kick sense dv
