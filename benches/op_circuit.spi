* ----------------------------------------------------------------------------
* op_circuit.spi  operating point after a transient start (DR1)
* ----------------------------------------------------------------------------
* Device lists come from benches/op.tcl: the drawn blocks' devices are renumbered by extraction.
* Switches, the start-up's weak stacks and kick and the level shifters sit at a rail by design.
* |VDS| and |VDS(sat)| throughout, because extraction may write a device's source first.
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
tran 20n 50u 0 50n uic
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
    let vdss_m2 = 0
  foreach d $ota_m2
    let v = abs(@n.xdut.xloop.xota.{$d}.nsg13_hv_pmos[vdss])
    if v > vdss_m2
      let vdss_m2 = v
    end
  end
  let ota_margin = tail - oout - vdss_m2
  echo "pg_v = $&pg"
  echo "vddio_minus_pg_v = $&vdd_pg"
  echo "va_v = $&va"
  echo "dvab_mv = $&dvab_mv"
  echo "ota_tail_v = $&tail"
  echo "ota_out_v = $&oout"
  echo "ota_margin_v = $&ota_margin"
  * sat_min_mv: the least |VDS| - |VDS(sat)| over every device listed below (project row dr1_saturated)
  let smin = 1e9
  foreach d $core_pmos
    let s = (abs(@n.xdut.xloop.xcore.{$d}.nsg13_hv_pmos[vds]) - abs(@n.xdut.xloop.xcore.{$d}.nsg13_hv_pmos[vdss])) * 1e3
    if s < smin
      let smin = s
    end
    echo "sat_core_{$d}_mv = $&s"
  end
  foreach d $core_nmos
    let s = (abs(@n.xdut.xloop.xcore.{$d}.nsg13_hv_nmos[vds]) - abs(@n.xdut.xloop.xcore.{$d}.nsg13_hv_nmos[vdss])) * 1e3
    if s < smin
      let smin = s
    end
    echo "sat_core_{$d}_mv = $&s"
  end
  foreach d $ota_pmos
    let s = (abs(@n.xdut.xloop.xota.{$d}.nsg13_hv_pmos[vds]) - abs(@n.xdut.xloop.xota.{$d}.nsg13_hv_pmos[vdss])) * 1e3
    if s < smin
      let smin = s
    end
    echo "sat_ota_{$d}_mv = $&s"
  end
  foreach d $ota_nmos
    let s = (abs(@n.xdut.xloop.xota.{$d}.nsg13_hv_nmos[vds]) - abs(@n.xdut.xloop.xota.{$d}.nsg13_hv_nmos[vdss])) * 1e3
    if s < smin
      let smin = s
    end
    echo "sat_ota_{$d}_mv = $&s"
  end
  foreach d $startup_pmos
    let s = (abs(@n.xdut.xloop.xsu.{$d}.nsg13_hv_pmos[vds]) - abs(@n.xdut.xloop.xsu.{$d}.nsg13_hv_pmos[vdss])) * 1e3
    if s < smin
      let smin = s
    end
    echo "sat_su_{$d}_mv = $&s"
  end
  foreach d $startup_nmos
    let s = (abs(@n.xdut.xloop.xsu.{$d}.nsg13_hv_nmos[vds]) - abs(@n.xdut.xloop.xsu.{$d}.nsg13_hv_nmos[vdss])) * 1e3
    if s < smin
      let smin = s
    end
    echo "sat_su_{$d}_mv = $&s"
  end
  foreach d $mirror_nmos
    let s = (abs(@n.xdut.xloop.xmir.{$d}.nsg13_hv_nmos[vds]) - abs(@n.xdut.xloop.xmir.{$d}.nsg13_hv_nmos[vdss])) * 1e3
    if s < smin
      let smin = s
    end
    echo "sat_mir_{$d}_mv = $&s"
  end
  echo "sat_min_mv = $&smin"
end
.endc
