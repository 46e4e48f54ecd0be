* op: the whole circuit's operating point after a transient start (a failed DC operating point would
* leave the self-biased loop anywhere), high range. Prints (DR1) v(pg) and its distance below the rail,
* the OTA output's margin below the OTA tail node (tail - out - |VDS(sat)| of the output device M2),
* and |VDS| - |VDS(sat)| in mV of every device meant to be saturated. Switches, the start-up's weak
* pull-up and kick and the level shifters' logic are left out: they sit at a rail by design.
.include ../top/iref_top.spice
.include fixture.spice
.csparam vdd_c = {vdd}
Xdut VDDIO VDD 0 EN RANGE out0 out1 out2 out3 iref_top
Xl0 out0 vload bench_load
Xl1 out1 vload bench_load
Xl2 out2 vload bench_load
Xl3 out3 vload bench_load
Vrail vrail_src 0 pwl(0 0 1u 0 11u {vdd})
Vcore vcore_src 0 pwl(0 0 2u {vcore})
Ven en_logic 0 pwl(0 0 12u 0 12.02u {vcore})
Vrg range_logic 0 pwl(0 0 2u {vcore})
.control
tran 20n 50u 0 50n
let n = length(time) - 1
* figures only about a started core in main's high band (design review R4)
let kick = v(xdut.xloop.xsu.kon)[n] - v(xdut.xloop.xsu.koff)[n]
let sense = v(xdut.xloop.va)[n] - v(xdut.xloop.xsu.v3)[n]
let imean = (i(v.xl0.vs)[n] + i(v.xl1.vs)[n] + i(v.xl2.vs)[n] + i(v.xl3.vs)[n]) / 4
let started = 0
if kick < -1
  if sense > 0
    if imean > 8e-6
      if imean < 12e-6
        let started = 1
      end
    end
  end
end
if started = 0
  echo "op: not started or outside main's band (kick $&kick V, va - v3 $&sense V, mean $&imean A): no figure"
else
  let pg = v(xdut.xloop.pg)[n]
  let vdd_pg = vdd_c - pg
  let va = v(xdut.xloop.va)[n]
  let dvab_mv = (v(xdut.xloop.va)[n] - v(xdut.xloop.vb)[n]) * 1e3
  let tail = v(xdut.xloop.ota_tail)[n]
  let oout = v(xdut.ota_out)[n]
  let ota_margin = tail - oout - abs(@n.xdut.xloop.xota.xm2.nsg13_hv_pmos[vdss])
  echo "pg_v = $&pg"
  echo "vddio_minus_pg_v = $&vdd_pg"
  echo "va_v = $&va"
  echo "dvab_mv = $&dvab_mv"
  echo "ota_tail_v = $&tail"
  echo "ota_out_v = $&oout"
  echo "ota_margin_v = $&ota_margin"
  * sat_min_mv: the least |VDS| - |VDS(sat)| over every device listed below (project row dr1_saturated)
  let smin = 1e9
  foreach d xmp0a xmp0b xmaa xmab xmba xmbb xmt xmra xmrb xmc
    let s = (abs(@n.xdut.xloop.xcore.{$d}.nsg13_hv_pmos[vds]) - abs(@n.xdut.xloop.xcore.{$d}.nsg13_hv_pmos[vdss])) * 1e3
    if s < smin
      let smin = s
    end
    echo "sat_core_{$d}_mv = $&s"
  end
  foreach d xmd1 xmd2
    let s = (@n.xdut.xloop.xcore.{$d}.nsg13_hv_nmos[vds] - @n.xdut.xloop.xcore.{$d}.nsg13_hv_nmos[vdss]) * 1e3
    if s < smin
      let smin = s
    end
    echo "sat_core_{$d}_mv = $&s"
  end
  foreach d xm1 xm2
    let s = (abs(@n.xdut.xloop.xota.{$d}.nsg13_hv_pmos[vds]) - abs(@n.xdut.xloop.xota.{$d}.nsg13_hv_pmos[vdss])) * 1e3
    if s < smin
      let smin = s
    end
    echo "sat_ota_{$d}_mv = $&s"
  end
  foreach d xm3 xm4
    let s = (@n.xdut.xloop.xota.{$d}.nsg13_hv_nmos[vds] - @n.xdut.xloop.xota.{$d}.nsg13_hv_nmos[vdss]) * 1e3
    if s < smin
      let smin = s
    end
    echo "sat_ota_{$d}_mv = $&s"
  end
  foreach d xms3 xmst xmc1
    let s = (abs(@n.xdut.xloop.xsu.{$d}.nsg13_hv_pmos[vds]) - abs(@n.xdut.xloop.xsu.{$d}.nsg13_hv_pmos[vdss])) * 1e3
    if s < smin
      let smin = s
    end
    echo "sat_su_{$d}_mv = $&s"
  end
  foreach d xml1
    let s = (@n.xdut.xloop.xsu.{$d}.nsg13_hv_nmos[vds] - @n.xdut.xloop.xsu.{$d}.nsg13_hv_nmos[vdss]) * 1e3
    if s < smin
      let smin = s
    end
    echo "sat_su_{$d}_mv = $&s"
  end
  foreach d xmk0 xmn0 xmbc xmk0_0 xmn0_0 xmk0_4 xmn0_4 xmk1_0 xmn1_0 xmk1_4 xmn1_4 xmk2_0 xmn2_0 xmk2_4 xmn2_4 xmk3_0 xmn3_0 xmk3_4 xmn3_4
    let s = (@n.xdut.xloop.xmir.{$d}.nsg13_hv_nmos[vds] - @n.xdut.xloop.xmir.{$d}.nsg13_hv_nmos[vdss]) * 1e3
    if s < smin
      let smin = s
    end
    echo "sat_mir_{$d}_mv = $&s"
  end
  echo "sat_min_mv = $&smin"
end
.endc
.end
