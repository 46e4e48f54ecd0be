* ----------------------------------------------------------------------------
* startup.sp  settling from the rail ramp
* ----------------------------------------------------------------------------
* VDD and EN up first, then the rail ramps from 0 to {vdd} in {tramp}, RANGE at {range_hi}.
* Prints (through meas/post.tcl) settle_us: from t0, the time the rail reaches min(2.7 V, vdd), to the
* last exit of any output from 1% of its final value, max(0, ...) (DR7); the final value is taken late
* in the run, and the run fails when it lies outside main's band for this range. late_step_pct is the
* largest departure from the final value from 10 us after an output first enters the band to the
* end of the run, which holds the release of the start-up's filter bypass.
.include ../top/iref_top.spice
.include fixture.spice
.param tramp=1u range_hi=0
.csparam vdd_c = {vdd}
.csparam range_c = {range_hi}
.csparam tend = {5u + tramp + 60u}
Xdut VDDIO VDD 0 EN RANGE out0 out1 out2 out3 iref_top
Xl0 out0 vload bench_load
Xl1 out1 vload bench_load
Xl2 out2 vload bench_load
Xl3 out3 vload bench_load
Vrail vrail_src 0 pwl(0 0 5u 0 {5u + tramp} {vdd})
Vcore vcore_src 0 pwl(0 0 1u {vcore})
Ven en_logic 0 pwl(0 0 1u {vcore})
Vrg range_logic 0 pwl(0 0 1u {range_hi * vcore})
.control
save i(v.xl0.vs) i(v.xl1.vs) i(v.xl2.vs) i(v.xl3.vs) v(VDDIO)
let tstop = tend
tran 20n $&tstop 0 50n
set wr_singlescale
set wr_vecnames
let vrail = v(VDDIO)
let iout0 = i(v.xl0.vs)
let iout1 = i(v.xl1.vs)
let iout2 = i(v.xl2.vs)
let iout3 = i(v.xl3.vs)
wrdata startup.txt vrail iout0 iout1 iout2 iout3
let tfa = tstop - 10e-6
echo "vdd $&vdd_c" > startup.par
echo "band_pct 1" >> startup.par
echo "tf_a $&tfa" >> startup.par
echo "tf_b $&tstop" >> startup.par
echo "step_after 10e-6" >> startup.par
if range_c > 0.5
  echo "# main_high's band" >> startup.par
  echo "final_min 8.0e-6" >> startup.par
  echo "final_max 12.0e-6" >> startup.par
else
  echo "# main_low's band" >> startup.par
  echo "final_min 1.6e-6" >> startup.par
  echo "final_max 2.4e-6" >> startup.par
end
.endc
.end
