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
* operating-point guesses (a self-biased loop and two latches have more than one solution)
.nodeset v(xdut.xloop.va)=0.7 v(xdut.xloop.vb)=0.7 v(xdut.xloop.ota_out)=0.7 v(xdut.xloop.pg)={vdd-0.9}
+ v(xdut.xloop.en_hv)={vdd} v(xdut.xloop.enb_hv)=0 v(xdut.xloop.ng)=0.68 v(xdut.xloop.ncas)=1.0 v(xdut.xloop.rng_hv)=0 v(xdut.xloop.rngb_hv)={vdd}
* operating-point aid: 10 GOhm from every node to ground (0.1 nA at 1 V, far below any figure here);
* without it the full circuit's DC operating point does not converge
.option rshunt=1e10 itl1=1000
.control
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
