* ----------------------------------------------------------------------------
* rangechange.sp  RANGE switched both ways while running
* ----------------------------------------------------------------------------
.include ../top/iref_top.spice
.include fixture.spice
.param rcase=0
Xdut VDDIO VDD 0 EN RANGE out0 out1 out2 out3 iref_top
Xl0 out0 vload bench_load
Xl1 out1 vload bench_load
Xl2 out2 vload bench_load
Xl3 out3 vload bench_load
.csparam vdd_c = {vdd}
.csparam rcase_c = {rcase}

* rails, EN at 12 us, then by case
*   0: settled; RANGE up at 60 us, down at 100 us
*   1: RANGE up at 24 us, inside the start-up's filter bypass; down at 70 us
*   2: RANGE high at power-up, down at 24 us inside the start-up's bypass; up at 70 us
* The edges at 24 us come 12 us after EN, once the outputs have nearly settled at ss too, and at
* least 8 us before the start-up's bypass window closes at any corner.
.param rg1 = {rcase == 2 ? vcore : 0}
.param rg2 = {rcase == 2 ? 0 : vcore}
.param tup = {rcase == 0 ? 60u : (rcase == 1 ? 24u : 70u)}
.param tdown = {rcase == 0 ? 100u : (rcase == 1 ? 70u : 24u)}
.param tfirst = {min(tup, tdown)}
.param tsecond = {max(tup, tdown)}
Vrail vrail_src 0 pwl(0 0 1u 0 11u {vdd})
Vcore vcore_src 0 pwl(0 0 2u {vcore})
Ven en_logic 0 pwl(0 0 12u 0 12.02u {vcore})
Vrg range_logic 0 pwl(0 0 2u {rg1} {tfirst} {rg1} {tfirst + 20n} {rg2} {tsecond} {rg2}
+ {tsecond + 20n} {rg1})

.control
save i(v.xl0.vs) i(v.xl1.vs) i(v.xl2.vs) i(v.xl3.vs) v(out0) v(out1) v(out2) v(out3)
if rcase_c < 0.5
  tran 20n 140u 0 50n
else
  tran 20n 110u 0 50n
end
set wr_singlescale
set wr_vecnames
let iout0 = i(v.xl0.vs)
let iout1 = i(v.xl1.vs)
let iout2 = i(v.xl2.vs)
let iout3 = i(v.xl3.vs)
let vout0 = v(out0)
let vout1 = v(out1)
let vout2 = v(out2)
let vout3 = v(out3)
wrdata rangechange.txt iout0 iout1 iout2 iout3 vout0 vout1 vout2 vout3

* edges and steady windows (low: the low range settled, high: the high range settled, end: the
* state after the later edge), main's bands, the settling band
if rcase_c < 0.5
  echo "t_up 60e-6" > rangechange.par
  echo "t_down 100e-6" >> rangechange.par
  echo "low_a 50e-6" >> rangechange.par
  echo "low_b 60e-6" >> rangechange.par
  echo "high_a 90e-6" >> rangechange.par
  echo "high_b 100e-6" >> rangechange.par
  echo "end_a 130e-6" >> rangechange.par
  echo "end_b 140e-6" >> rangechange.par
end
if rcase_c > 0.5 & rcase_c < 1.5
  echo "t_up 24e-6" > rangechange.par
  echo "t_down 70e-6" >> rangechange.par
  echo "low_a 100e-6" >> rangechange.par
  echo "low_b 110e-6" >> rangechange.par
  echo "high_a 60e-6" >> rangechange.par
  echo "high_b 70e-6" >> rangechange.par
  echo "end_a 100e-6" >> rangechange.par
  echo "end_b 110e-6" >> rangechange.par
end
if rcase_c > 1.5
  echo "t_up 70e-6" > rangechange.par
  echo "t_down 24e-6" >> rangechange.par
  echo "low_a 60e-6" >> rangechange.par
  echo "low_b 70e-6" >> rangechange.par
  echo "high_a 100e-6" >> rangechange.par
  echo "high_b 110e-6" >> rangechange.par
  echo "end_a 60e-6" >> rangechange.par
  echo "end_b 70e-6" >> rangechange.par
end
echo "low_min 1.6e-6" >> rangechange.par
echo "low_max 2.4e-6" >> rangechange.par
echo "high_min 8.0e-6" >> rangechange.par
echo "high_max 12.0e-6" >> rangechange.par
echo "band_pct 1" >> rangechange.par
echo "win_lo 0.6" >> rangechange.par
echo "win_hi 1.5" >> rangechange.par
.endc
.end
