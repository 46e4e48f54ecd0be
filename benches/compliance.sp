* compliance: the whole circuit, output out0 swept 0.6 to 1.5 V by the bench, at -40, 27 and 125 C
* inside the deck (slow and hot is no corner of its own: DR3), in each range; the other outputs on
* their loads. Prints (through meas/post.tcl) comp_low_pct and comp_high_pct, the worst
* |I(V) - I(1.5 V)| / I(1.5 V) over the three temperatures, and each run's output resistance.
.include ../top/iref_top.spice
.include fixture.spice
.csparam vcore_c = {vcore}
Xdut VDDIO VDD 0 EN RANGE out0 out1 out2 out3 iref_top
Vout0 ld0 0 1.5
Vs0 ld0 out0 0
Xl1 out1 vload bench_load
Xl2 out2 vload bench_load
Xl3 out3 vload bench_load
Vrail vrail_src 0 {vdd}
Vcore vcore_src 0 {vcore}
Ven en_logic 0 {vcore}
Vrg range_logic 0 0
.control
* the operating point by a 100 us transient with the supplies on (ngspice's optran): Newton alone does
* not converge for the whole circuit, and the default 10 us transient leaves the loop unsettled
optran 1 1 1 100n 100u 0
set wr_singlescale
set wr_vecnames
foreach rg 0 1
  if $rg > 0
    alter vrg dc = $&vcore_c
  end
  foreach n 1 2 3
    if $n = 1
      set temp = -40
    end
    if $n = 2
      set temp = 27
    end
    if $n = 3
      set temp = 125
    end
    dc vout0 1.5 0.6 -0.01
    let vout = v(ld0)
    let iout = i(vs0)
    let va = v(xdut.xloop.va)
    if $rg > 0
      wrdata compliance_high_{$n}.txt vout iout va
    else
      wrdata compliance_low_{$n}.txt vout iout va
    end
  end
end
echo "vref 1.5" > compliance.par
echo "vlo 0.6" >> compliance.par
echo "vhi 1.5" >> compliance.par
echo "va_min 0.45" >> compliance.par
echo "va_max 0.85" >> compliance.par
.endc
.end
