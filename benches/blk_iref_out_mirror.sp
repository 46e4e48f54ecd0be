* ----------------------------------------------------------------------------
* blk_iref_out_mirror.sp  output mirror gain and match, block bench
* ----------------------------------------------------------------------------
* The mirror alone: 2 uA into IREF and 1 uA into ICAS as the core gives them, EN high from 1 us,
* outputs held at 1.0 V; low range to 100 us, then high range, each read after the bypass releases
.options num_threads=1
Xdut vdd 0 iref icas en enb rng rngb rst ng ncas out0 out1 out2 out3 iref_out_mirror
Vdd vdd 0 {vdd}
Iref vdd iref 2u
Icas vdd icas 1u
Ven en 0 pwl(0 0 1u 0 1.02u {vdd})
Venb enb 0 pwl(0 {vdd} 1u {vdd} 1.02u 0)
Vrng rng 0 pwl(0 0 100u 0 100.02u {vdd})
Vrngb rngb 0 pwl(0 {vdd} 99.98u {vdd} 100u 0)
Vrst rst 0 0
Vo0 out0 0 1.0
Vo1 out1 0 1.0
Vo2 out2 0 1.0
Vo3 out3 0 1.0
.control
save i(vo0) i(vo1) i(vo2) i(vo3)
tran 50n 200u 0 100n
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
echo "gain_low = $&gain_low"
echo "gain_high = $&gain_high"
echo "gain_low_min = $&gain_low_min"
echo "gain_low_max = $&gain_low_max"
echo "gain_high_min = $&gain_high_min"
echo "gain_high_max = $&gain_high_max"
echo "spread_low_pct = $&spread_low_pct"
echo "spread_high_pct = $&spread_high_pct"
echo "ratio = $&ratio"
.endc
.end
