* ----------------------------------------------------------------------------
* drift.sp  output current from -40 to 125 C
* ----------------------------------------------------------------------------
* The whole circuit at 13 temperatures from -40 to 125 C, each from its own power-up transient
* (rails up, EN high, low range settled, RANGE high, high range settled), so that every point is a
* started core and none leans on a DC solution of the self-biased loop (doc/failures.md, 6 and 21).
* Prints (through meas/post.tcl) drift_low_pct and drift_high_pct, (max - min) / I(27 C) of the
* four-output mean; no figure where an output leaves 0.6 to 1.5 V or the core has not started at
* either end.
.include ../top/iref_top.spice
.include fixture.spice
Xdut VDDIO VDD 0 EN RANGE out0 out1 out2 out3 iref_top
Xl0 out0 vload bench_load
Xl1 out1 vload bench_load
Xl2 out2 vload bench_load
Xl3 out3 vload bench_load
* as the main bench: VDD (core) up in 2 us, VDDIO up from 1 us to 11 us, EN at 12 us, RANGE high at 50 us
Vrail vrail_src 0 pwl(0 0 1u 0 11u {vdd})
Vcore vcore_src 0 pwl(0 0 2u {vcore})
Ven en_logic 0 pwl(0 0 12u 0 12.02u {vcore})
Vrg range_logic 0 pwl(0 0 50u 0 50.02u {vcore})
.control
save i(v.xl0.vs) i(v.xl1.vs) i(v.xl2.vs) i(v.xl3.vs) v(out0) v(out1) v(out2) v(out3) v(xdut.xloop.va) v(xdut.xloop.xsu.kon) v(xdut.xloop.xsu.koff) v(xdut.xloop.xsu.v3)
* the table, one row a temperature: window means of each output's current and voltage, and the
* start-up's state at its worst in each window
echo "temp il0 il1 il2 il3 ih0 ih1 ih2 ih3 vl0 vl1 vl2 vl3 vh0 vh1 vh2 vh3 kick_l kick_h sense_l sense_h" > drift.txt
foreach t -40 -25 -10 5 20 27 35 50 65 80 95 110 125
  option temp=$t
  tran 20n 90u 0 50n
  * low range settled by 40 us (EN at 12 us), high range by 80 us (RANGE at 50 us)
  meas tran il0 avg i(v.xl0.vs) from=40u to=50u
  meas tran il1 avg i(v.xl1.vs) from=40u to=50u
  meas tran il2 avg i(v.xl2.vs) from=40u to=50u
  meas tran il3 avg i(v.xl3.vs) from=40u to=50u
  meas tran ih0 avg i(v.xl0.vs) from=80u to=90u
  meas tran ih1 avg i(v.xl1.vs) from=80u to=90u
  meas tran ih2 avg i(v.xl2.vs) from=80u to=90u
  meas tran ih3 avg i(v.xl3.vs) from=80u to=90u
  meas tran vl0 avg v(out0) from=40u to=50u
  meas tran vl1 avg v(out1) from=40u to=50u
  meas tran vl2 avg v(out2) from=40u to=50u
  meas tran vl3 avg v(out3) from=40u to=50u
  meas tran vh0 avg v(out0) from=80u to=90u
  meas tran vh1 avg v(out1) from=80u to=90u
  meas tran vh2 avg v(out2) from=80u to=90u
  meas tran vh3 avg v(out3) from=80u to=90u
  let kick = v(xdut.xloop.xsu.kon) - v(xdut.xloop.xsu.koff)
  let sense = v(xdut.xloop.va) - v(xdut.xloop.xsu.v3)
  meas tran kick_l max kick from=40u to=50u
  meas tran kick_h max kick from=80u to=90u
  meas tran sense_l min sense from=40u to=50u
  meas tran sense_h min sense from=80u to=90u
  echo "$t $&il0 $&il1 $&il2 $&il3 $&ih0 $&ih1 $&ih2 $&ih3 $&vl0 $&vl1 $&vl2 $&vl3 $&vh0 $&vh1 $&vh2 $&vh3 $&kick_l $&kick_h $&sense_l $&sense_h" >> drift.txt
  destroy all
end
echo "tref 27" > drift.par
echo "win_lo 0.6" >> drift.par
echo "win_hi 1.5" >> drift.par
.endc
.end
