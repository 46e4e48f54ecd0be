* ----------------------------------------------------------------------------
* blk_iref_out_mirror.sp  output mirror gain and match, block bench
* ----------------------------------------------------------------------------
* The mirror alone: 2 uA into IREF and 1 uA into ICAS as the core gives them, EN high from 1 us,
* outputs held at 1.0 V; low range to 100 us, then high range to 200 us, each read after the bypass
* releases, then low range again. Each bypass window runs from its edge until bp falls through half
* the rail, and is printed only where bp was seen high just after its edge.
.options num_threads=1
Xdut vdd 0 iref icas en enb rng rngb rst ng ncas out0 out1 out2 out3 iref_out_mirror
Vdd vdd 0 {vdd}
Iref vdd iref 2u
Icas vdd icas 1u
Ven en 0 pwl(0 0 1u 0 1.02u {vdd})
Venb enb 0 pwl(0 {vdd} 1u {vdd} 1.02u 0)
Vrng rng 0 pwl(0 0 100u 0 100.02u {vdd} 200u {vdd} 200.02u 0)
Vrngb rngb 0 pwl(0 {vdd} 99.98u {vdd} 100u 0 200.02u 0 200.04u {vdd})
Vrst rst 0 0
.csparam vdd_c = {vdd}
Vo0 out0 0 1.0
Vo1 out1 0 1.0
Vo2 out2 0 1.0
Vo3 out3 0 1.0
.control
save i(vo0) i(vo1) i(vo2) i(vo3) v(xdut.bp)
tran 50n 260u 0 100n
foreach out 0 1 2 3
  meas tran lo_$out avg i(vo$out) from=90u to=99u
  meas tran hi_$out avg i(vo$out) from=190u to=199u
end
let lo = vector(4)
let hi = vector(4)
let lo[0] = -lo_0 / 2u
let lo[1] = -lo_1 / 2u
let lo[2] = -lo_2 / 2u
let lo[3] = -lo_3 / 2u
let hi[0] = -hi_0 / 2u
let hi[1] = -hi_1 / 2u
let hi[2] = -hi_2 / 2u
let hi[3] = -hi_3 / 2u
let gain_low = mean(lo)
let gain_high = mean(hi)
let gain_low_min = vecmin(lo)
let gain_low_max = vecmax(lo)
let gain_high_min = vecmin(hi)
let gain_high_max = vecmax(hi)
let spread_low_pct = 100 * (gain_low_max - gain_low_min) / gain_low
let spread_high_pct = 100 * (gain_high_max - gain_high_min) / gain_high
let ratio = gain_high / gain_low
let half = vdd_c / 2
meas tran bp_start when v(xdut.bp)=half fall=1 from=1.5u
meas tran bp_rise when v(xdut.bp)=half fall=1 from=100.5u
meas tran bp_fall when v(xdut.bp)=half fall=1 from=200.5u
meas tran bp_rise_on min v(xdut.bp) from=100.5u to=101u
meas tran bp_fall_on min v(xdut.bp) from=200.5u to=201u
meas tran bp_start_on min v(xdut.bp) from=1.5u to=2u
let start_window_us = (bp_start - 1u) * 1e6
let rise_window_us = (bp_rise - 100u) * 1e6
let fall_window_us = (bp_fall - 200u) * 1e6
echo "gain_low = $&gain_low"
echo "gain_high = $&gain_high"
echo "gain_low_min = $&gain_low_min"
echo "gain_low_max = $&gain_low_max"
echo "gain_high_min = $&gain_high_min"
echo "gain_high_max = $&gain_high_max"
echo "spread_low_pct = $&spread_low_pct"
echo "spread_high_pct = $&spread_high_pct"
echo "ratio = $&ratio"
if bp_rise_on > half
  echo "rise_window_us = $&rise_window_us"
end
if bp_fall_on > half
  echo "fall_window_us = $&fall_window_us"
end
if bp_start_on > half
  echo "start_window_us = $&start_window_us"
end
.endc
.end
