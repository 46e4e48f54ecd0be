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

* Rail up in 1 us, dips of 5 us at 70 us (to 1.5 V) and 120 us (to 0 V) with 10 ns edges.
* The first dip comes after the start-up's own filter bypass has opened at every corner, so it
* exercises the rail monitor's path into the output mirror (doc/failures.md, 38).
* Each edge is drawn in ten 1 ns segments, and the first microsecond after each return holds
* corners of growing spacing: every corner is a breakpoint, which keeps the step small there.
* A 10 ns step limit alone stops at Q1 with 'timestep too small' (doc/failures.md, 25); with the
* corners in place the run takes the other benches' 50 ns limit.
.param td1=70u td2=120u
Vrail vrail_src 0 pwl(0 0 5u 0 6u {vdd} {td1} {vdd} {td1 + 1n} {vdd - 0.1 * (vdd - 1.5)}
+ {td1 + 2n} {vdd - 0.2 * (vdd - 1.5)} {td1 + 3n} {vdd - 0.3 * (vdd - 1.5)}
+ {td1 + 4n} {vdd - 0.4 * (vdd - 1.5)} {td1 + 5n} {vdd - 0.5 * (vdd - 1.5)}
+ {td1 + 6n} {vdd - 0.6 * (vdd - 1.5)} {td1 + 7n} {vdd - 0.7 * (vdd - 1.5)}
+ {td1 + 8n} {vdd - 0.8 * (vdd - 1.5)} {td1 + 9n} {vdd - 0.9 * (vdd - 1.5)} {td1 + 10n} 1.5
+ {td1 + 5010n} 1.5 {td1 + 5011n} {1.5 + 0.1 * (vdd - 1.5)} {td1 + 5012n} {1.5 + 0.2 * (vdd - 1.5)}
+ {td1 + 5013n} {1.5 + 0.3 * (vdd - 1.5)} {td1 + 5014n} {1.5 + 0.4 * (vdd - 1.5)}
+ {td1 + 5015n} {1.5 + 0.5 * (vdd - 1.5)} {td1 + 5016n} {1.5 + 0.6 * (vdd - 1.5)}
+ {td1 + 5017n} {1.5 + 0.7 * (vdd - 1.5)} {td1 + 5018n} {1.5 + 0.8 * (vdd - 1.5)}
+ {td1 + 5019n} {1.5 + 0.9 * (vdd - 1.5)} {td1 + 5020n} {vdd} {td1 + 5040n} {vdd}
+ {td1 + 5070n} {vdd} {td1 + 5100n} {vdd} {td1 + 5150n} {vdd} {td1 + 5200n} {vdd}
+ {td1 + 5300n} {vdd} {td1 + 5500n} {vdd} {td1 + 6000n} {vdd} {td2} {vdd} {td2 + 1n} {0.9 * vdd}
+ {td2 + 2n} {0.8 * vdd} {td2 + 3n} {0.7 * vdd} {td2 + 4n} {0.6 * vdd} {td2 + 5n} {0.5 * vdd}
+ {td2 + 6n} {0.4 * vdd} {td2 + 7n} {0.3 * vdd} {td2 + 8n} {0.2 * vdd} {td2 + 9n} {0.1 * vdd}
+ {td2 + 10n} 0 {td2 + 5010n} 0 {td2 + 5011n} {0.1 * vdd} {td2 + 5012n} {0.2 * vdd}
+ {td2 + 5013n} {0.3 * vdd} {td2 + 5014n} {0.4 * vdd} {td2 + 5015n} {0.5 * vdd}
+ {td2 + 5016n} {0.6 * vdd} {td2 + 5017n} {0.7 * vdd} {td2 + 5018n} {0.8 * vdd}
+ {td2 + 5019n} {0.9 * vdd} {td2 + 5020n} {vdd} {td2 + 5040n} {vdd} {td2 + 5070n} {vdd}
+ {td2 + 5100n} {vdd} {td2 + 5150n} {vdd} {td2 + 5200n} {vdd} {td2 + 5300n} {vdd}
+ {td2 + 5500n} {vdd} {td2 + 6000n} {vdd})

* Breakpoint grid on each return, every 0.25 ns over the edge and every 2 ns for 200 ns after it.
* With the 1 ns segments alone the runs at ff_3v6_125c still stop inside the 1.5 V return and
* 100 ns after the 0 V return (doc/failures.md, 39). The grid sources drive nothing, and only their
* corners count. Each pulse keeps a width, because ngspice sets no later corners for a pulse of
* zero width.
Vgrid1 grid1 0 pulse(0 1 {td1 + 5010n} 0.25n 0.25n 0.25n 1n 10)
Vgrid2 grid2 0 pulse(0 1 {td1 + 5020n} 2n 2n 2n 8n 25)
Vgrid3 grid3 0 pulse(0 1 {td2 + 5010n} 0.25n 0.25n 0.25n 1n 10)
Vgrid4 grid4 0 pulse(0 1 {td2 + 5020n} 2n 2n 2n 8n 25)

Vcore vcore_src 0 pwl(0 0 1u {vcore})
Ven en_logic 0 pwl(0 0 1u {vcore})
Vrg range_logic 0 pwl(0 0 1u {range_hi * vcore})

.control
save i(v.xl0.vs) i(v.xl1.vs) i(v.xl2.vs) i(v.xl3.vs) v(VDDIO)

tran 10n 170u 0 50n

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
echo "dip dip15 70e-6 120e-6" >> raildip.par
echo "dip dip0 120e-6 170e-6" >> raildip.par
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
