* ----------------------------------------------------------------------------
* drift.sp  output current from -40 to 125 C
* ----------------------------------------------------------------------------
* The whole circuit at 13 temperatures from -40 to 125 C, each from its own power-up transient
* (rails up, EN high, low range settled, RANGE high, high range settled), so that every point is a
* started core and none leans on a DC solution of the self-biased loop (doc/failures.md, 6 and 21).
* Each range is read only after the filter bypass window that its last edge opened has closed.
* Prints (through meas/post.tcl) drift_low_pct and drift_high_pct, (max - min) / I(27 C) of the
* four-output mean; no figure where an output leaves 0.6 to 1.5 V, the core has not started, or
* the bypass (bp) is still up in a reading window.
.include ../top/iref_top.spice
.include fixture.spice
Xdut VDDIO VDD 0 EN RANGE out0 out1 out2 out3 iref_top
Xl0 out0 vload bench_load
Xl1 out1 vload bench_load
Xl2 out2 vload bench_load
Xl3 out3 vload bench_load
* VDD (core) up in 2 us, VDDIO up from 1 us to 11 us, EN at 12 us, RANGE high at 90 us
.csparam vdd_c = {vdd}
Vrail vrail_src 0 pwl(0 0 1u 0 11u {vdd})
Vcore vcore_src 0 pwl(0 0 2u {vcore})
Ven en_logic 0 pwl(0 0 12u 0 12.02u {vcore})
Vrg range_logic 0 pwl(0 0 90u 0 90.02u {vcore})
.control
save i(v.xl0.vs) i(v.xl1.vs) i(v.xl2.vs) i(v.xl3.vs) v(out0) v(out1) v(out2) v(out3) v(xdut.xloop.va) v(xdut.xloop.xsu.kon) v(xdut.xloop.xsu.koff) v(xdut.xloop.xsu.v3) v(xdut.xloop.xmir.bp)
* the table, one row a temperature: window means of each output's current and voltage, and the
* start-up's state and the bypass at their worst in each window
echo "temp il0 il1 il2 il3 ih0 ih1 ih2 ih3 vl0 vl1 vl2 vl3 vh0 vh1 vh2 vh3 kick_l kick_h sense_l sense_h bp_l bp_h" > drift.txt
foreach t -40 -25 -10 5 20 27 35 50 65 80 95 110 125
  option temp=$t
  tran 20n 160u 0 50n
  * at ss, -40 C the start window (EN at 12 us) closes at 47 us and the range window (RANGE at
  * 90 us) at 118 us; each range is read from 32 us or more after its window
  meas tran il0 avg i(v.xl0.vs) from=80u to=90u
  meas tran il1 avg i(v.xl1.vs) from=80u to=90u
  meas tran il2 avg i(v.xl2.vs) from=80u to=90u
  meas tran il3 avg i(v.xl3.vs) from=80u to=90u
  meas tran ih0 avg i(v.xl0.vs) from=150u to=160u
  meas tran ih1 avg i(v.xl1.vs) from=150u to=160u
  meas tran ih2 avg i(v.xl2.vs) from=150u to=160u
  meas tran ih3 avg i(v.xl3.vs) from=150u to=160u
  meas tran vl0 avg v(out0) from=80u to=90u
  meas tran vl1 avg v(out1) from=80u to=90u
  meas tran vl2 avg v(out2) from=80u to=90u
  meas tran vl3 avg v(out3) from=80u to=90u
  meas tran vh0 avg v(out0) from=150u to=160u
  meas tran vh1 avg v(out1) from=150u to=160u
  meas tran vh2 avg v(out2) from=150u to=160u
  meas tran vh3 avg v(out3) from=150u to=160u
  let kick = v(xdut.xloop.xsu.kon) - v(xdut.xloop.xsu.koff)
  let sense = v(xdut.xloop.va) - v(xdut.xloop.xsu.v3)
  meas tran kick_l max kick from=80u to=90u
  meas tran kick_h max kick from=150u to=160u
  meas tran sense_l min sense from=80u to=90u
  meas tran sense_h min sense from=150u to=160u
  meas tran bp_l max v(xdut.xloop.xmir.bp) from=80u to=90u
  meas tran bp_h max v(xdut.xloop.xmir.bp) from=150u to=160u
  echo "$t $&il0 $&il1 $&il2 $&il3 $&ih0 $&ih1 $&ih2 $&ih3 $&vl0 $&vl1 $&vl2 $&vl3 $&vh0 $&vh1 $&vh2 $&vh3 $&kick_l $&kick_h $&sense_l $&sense_h $&bp_l $&bp_h" >> drift.txt
  destroy all
end
echo "tref 27" > drift.par
echo "win_lo 0.6" >> drift.par
echo "win_hi 1.5" >> drift.par
* MBP, the bypass switch, is off well below a tenth of the rail on its gate
let bp_max = 0.1 * vdd_c
echo "bp_max $&bp_max" >> drift.par
.endc
.end
