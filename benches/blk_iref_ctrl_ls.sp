* ----------------------------------------------------------------------------
* blk_iref_ctrl_ls.sp  shifted levels and VDD threshold, block bench
* ----------------------------------------------------------------------------
* VDD ramps with EN tied to it, then EN and RANGE step through their four states
.param tr = 200u
.param t1 = {tr + 20u}
Xdut vddio vdd 0 en range en_hv enb_hv rng_hv rngb_hv iref_ctrl_ls
Vddio vddio 0 {vdd}
Vdd vdd 0 pwl(0 0 10u 0 {10u + tr} {vcore} {t1 + 100u} {vcore} {t1 + 100u + tr} 0)
Ven en 0 pwl(0 0 10u 0 {10u + tr} {vcore} {t1 + 40u} {vcore} {t1 + 40.001u} 0
+ {t1 + 80u} 0 {t1 + 80.001u} {vcore} {t1 + 100u} {vcore} {t1 + 100u + tr} 0)
Vrange range 0 pwl(0 0 {t1 + 20u} 0 {t1 + 20.001u} {vcore} {t1 + 60u} {vcore} {t1 + 60.001u} 0)
* each output drives about 50 fF of line and switch gates
Cl1 en_hv 0 50f
Cl2 enb_hv 0 50f
Cl3 rng_hv 0 50f
Cl4 rngb_hv 0 50f
.csparam t_1 = {t1}
.csparam t_r = {tr}
.control
set num_threads=1
save v(vdd) v(vddio) v(en_hv) v(enb_hv) v(rng_hv) v(rngb_hv)
let tstop = t_1 + 100e-6 + t_r
tran 1n $&tstop 0 50n
let half = v(vddio)[0] / 2
let rail = v(vddio)[length(v(vddio)) - 1]

* VDD threshold, rising and falling
meas tran t_on when v(en_hv) = half rise = 1
meas tran vdd_on_v find v(vdd) at = t_on
let t_down = t_1 + 100e-6
meas tran t_off when v(en_hv) = half fall = last
meas tran vdd_off_v find v(vdd) at = t_off

* levels: state ends at t1 + 20, 40, 60, 80 and 100 us
let worst = 0
foreach k 1 2 3 4 5
  let tk = t_1 + $k * 20e-6 - 0.1e-6
  meas tran e_hv find v(en_hv) at = $&tk
  meas tran eb_hv find v(enb_hv) at = $&tk
  meas tran r_hv find v(rng_hv) at = $&tk
  meas tran rb_hv find v(rngb_hv) at = $&tk
  let en_on = ($k lt 3) + ($k eq 5)
  let rng_on = ($k eq 2) + ($k eq 3)
  let err1 = abs(e_hv - en_on * rail)
  let err2 = abs(eb_hv - (1 - en_on) * rail)
  let err3 = abs(r_hv - rng_on * rail)
  let err4 = abs(rb_hv - (1 - rng_on) * rail)
  let worst = max(worst, max(max(err1, err2), max(err3, err4)))
end
let level_err_mv = worst * 1e3

* break-before-make at each edge: the rising output's crossing after the falling one's
let ta = t_1 + 20e-6
meas tran tf1 when v(rngb_hv) = half fall = 1 from = $&ta
meas tran tr1 when v(rng_hv) = half rise = 1 from = $&ta
let ta = t_1 + 40e-6
meas tran tf2 when v(en_hv) = half fall = 1 from = $&ta
meas tran tr2 when v(enb_hv) = half rise = 1 from = $&ta
let ta = t_1 + 60e-6
meas tran tf3 when v(rng_hv) = half fall = 1 from = $&ta
meas tran tr3 when v(rngb_hv) = half rise = 1 from = $&ta
let ta = t_1 + 80e-6
meas tran tf4 when v(enb_hv) = half fall = 1 from = $&ta
meas tran tr4 when v(en_hv) = half rise = 1 from = $&ta
let gap_range_up_ns = (tr1 - tf1) * 1e9
let gap_en_down_ns = (tr2 - tf2) * 1e9
let gap_range_down_ns = (tr3 - tf3) * 1e9
let gap_en_up_ns = (tr4 - tf4) * 1e9

echo "vdd_on_v = $&vdd_on_v"
echo "vdd_off_v = $&vdd_off_v"
echo "level_err_mv = $&level_err_mv"
echo "gap_range_up_ns = $&gap_range_up_ns"
echo "gap_range_down_ns = $&gap_range_down_ns"
echo "gap_en_up_ns = $&gap_en_up_ns"
echo "gap_en_down_ns = $&gap_en_down_ns"
.endc
.end
