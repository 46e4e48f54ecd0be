* ----------------------------------------------------------------------------
* enpulse.sp  EN pulsed low while running
* ----------------------------------------------------------------------------
.include ../top/iref_top.spice
.include fixture.spice
.param range_hi=0 tpulse=1u
Xdut VDDIO VDD 0 EN RANGE out0 out1 out2 out3 iref_top
Xl0 out0 vload bench_load
Xl1 out1 vload bench_load
Xl2 out2 vload bench_load
Xl3 out3 vload bench_load
.csparam range_c = {range_hi}
.csparam trise = {60.002u + tpulse}

* rails, EN at 12 us, EN low for {tpulse} from 60 us; 1 ns register edges, so a 20 ns pulse keeps
* its width
Vrail vrail_src 0 pwl(0 0 1u 0 11u {vdd})
Vcore vcore_src 0 pwl(0 0 2u {vcore})
Ven en_logic 0 pwl(0 0 12u 0 12.02u {vcore} 60u {vcore} 60.001u 0 {60.001u + tpulse} 0
+ {60.002u + tpulse} {vcore})
Vrg range_logic 0 pwl(0 0 2u {range_hi * vcore})

.control
save i(v.xl0.vs) i(v.xl1.vs) i(v.xl2.vs) i(v.xl3.vs) v(out0) v(out1) v(out2) v(out3)
tran 20n 101u 0 50n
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
wrdata enpulse.txt iout0 iout1 iout2 iout3 vout0 vout1 vout2 vout3

* the pulse, the window before it, main's band for this range
echo "t_rise $&trise" > enpulse.par
echo "pre_a 50e-6" >> enpulse.par
echo "pre_b 60e-6" >> enpulse.par
echo "t_end 101e-6" >> enpulse.par
echo "band_pct 1" >> enpulse.par
echo "win_lo 0.6" >> enpulse.par
echo "win_hi 1.5" >> enpulse.par
if range_c > 0.5
  echo "i_min 8.0e-6" >> enpulse.par
  echo "i_max 12.0e-6" >> enpulse.par
else
  echo "i_min 1.6e-6" >> enpulse.par
  echo "i_max 2.4e-6" >> enpulse.par
end
.endc
.end
