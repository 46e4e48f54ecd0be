* ------------------------------------------------------------------
* raildip.sp  rail dips to 1.5 V and to 0 V while running
* ------------------------------------------------------------------
.include ../top/iref_top.spice
.include fixture.spice
.param range_hi=0
.csparam vdd_c = {vdd}
.csparam range_c = {range_hi}
Xdut VDDIO VDD 0 EN RANGE out0 out1 out2 out3 iref_top
Xl0 out0 vload bench_load
Xl1 out1 vload bench_load
Xl2 out2 vload bench_load
Xl3 out3 vload bench_load

* Rail up in 1 us, dips of 5 us at 40 us (to 1.5 V) and 90 us (to 0 V) with 10 ns edges.
* Each edge is drawn in ten 1 ns segments, and the first microsecond after each return holds
* corners of growing spacing: every corner is a breakpoint, which keeps the step small there.
* A 10 ns step limit alone stops at Q1 with 'timestep too small' (doc/failures.md, 19).
Vrail vrail_src 0 pwl(0 0 5u 0 6u {vdd}
+ 40000n {vdd} 40001n {vdd - 0.1 * (vdd - 1.5)} 40002n {vdd - 0.2 * (vdd - 1.5)} 40003n {vdd - 0.3 * (vdd - 1.5)}
+ 40004n {vdd - 0.4 * (vdd - 1.5)} 40005n {vdd - 0.5 * (vdd - 1.5)} 40006n {vdd - 0.6 * (vdd - 1.5)} 40007n {vdd - 0.7 * (vdd - 1.5)}
+ 40008n {vdd - 0.8 * (vdd - 1.5)} 40009n {vdd - 0.9 * (vdd - 1.5)} 40010n 1.5
+ 45010n 1.5 45011n {1.5 + 0.1 * (vdd - 1.5)} 45012n {1.5 + 0.2 * (vdd - 1.5)} 45013n {1.5 + 0.3 * (vdd - 1.5)}
+ 45014n {1.5 + 0.4 * (vdd - 1.5)} 45015n {1.5 + 0.5 * (vdd - 1.5)} 45016n {1.5 + 0.6 * (vdd - 1.5)} 45017n {1.5 + 0.7 * (vdd - 1.5)}
+ 45018n {1.5 + 0.8 * (vdd - 1.5)} 45019n {1.5 + 0.9 * (vdd - 1.5)} 45020n {vdd}
+ 45040n {vdd} 45070n {vdd} 45100n {vdd} 45150n {vdd} 45200n {vdd} 45300n {vdd} 45500n {vdd} 46000n {vdd}
+ 90000n {vdd} 90001n {0.9 * vdd} 90002n {0.8 * vdd} 90003n {0.7 * vdd}
+ 90004n {0.6 * vdd} 90005n {0.5 * vdd} 90006n {0.4 * vdd} 90007n {0.3 * vdd}
+ 90008n {0.2 * vdd} 90009n {0.1 * vdd} 90010n 0
+ 95010n 0 95011n {0.1 * vdd} 95012n {0.2 * vdd} 95013n {0.3 * vdd}
+ 95014n {0.4 * vdd} 95015n {0.5 * vdd} 95016n {0.6 * vdd} 95017n {0.7 * vdd}
+ 95018n {0.8 * vdd} 95019n {0.9 * vdd} 95020n {vdd}
+ 95040n {vdd} 95070n {vdd} 95100n {vdd} 95150n {vdd} 95200n {vdd} 95300n {vdd} 95500n {vdd} 96000n {vdd})

* Breakpoint grid on each return, every 0.25 ns over the edge and every 2 ns for 200 ns after it.
* With the 1 ns segments alone the runs at ff_3v6_125c still stop inside the 1.5 V return and
* 100 ns after the 0 V return (doc/failures.md, 39). The grid sources drive nothing, and only their
* corners count. Each pulse keeps a width, because ngspice sets no later corners for a pulse of
* zero width.
Vgrid1 grid1 0 pulse(0 1 45010n 0.25n 0.25n 0.25n 1n 10)
Vgrid2 grid2 0 pulse(0 1 45020n 2n 2n 2n 8n 25)
Vgrid3 grid3 0 pulse(0 1 95010n 0.25n 0.25n 0.25n 1n 10)
Vgrid4 grid4 0 pulse(0 1 95020n 2n 2n 2n 8n 25)

Vcore vcore_src 0 pwl(0 0 1u {vcore})
Ven en_logic 0 pwl(0 0 1u {vcore})
Vrg range_logic 0 pwl(0 0 1u {range_hi * vcore})

.control
save i(v.xl0.vs) i(v.xl1.vs) i(v.xl2.vs) i(v.xl3.vs) v(VDDIO)

tran 10n 140u 0 10n

set wr_singlescale
set wr_vecnames
let vrail = v(VDDIO)
let iout0 = i(v.xl0.vs)
let iout1 = i(v.xl1.vs)
let iout2 = i(v.xl2.vs)
let iout3 = i(v.xl3.vs)
wrdata raildip.txt vrail iout0 iout1 iout2 iout3

echo "vdd $&vdd_c" > raildip.par
echo "band_pct 1" >> raildip.par
echo "ref_window 5e-6" >> raildip.par
echo "dip dip15 40e-6 90e-6" >> raildip.par
echo "dip dip0 90e-6 140e-6" >> raildip.par
if range_c > 0.5
  echo "# main_high's band" >> raildip.par
  echo "final_min 8.0e-6" >> raildip.par
  echo "final_max 12.0e-6" >> raildip.par
else
  echo "# main_low's band" >> raildip.par
  echo "final_min 1.6e-6" >> raildip.par
  echo "final_max 2.4e-6" >> raildip.par
end
.endc
.end
