* ----------------------------------------------------------------------------
* sequence.sp  power-up orders and VDD loss
* ----------------------------------------------------------------------------
* Power-up orders and VDD loss (DR5), and EN toggled during start-up, with rail ramps of
* {tramp}; RANGE low; EN follows VDD (its core-domain buffer runs on VDD). T = tramp.
*   A  VDD up first (0..T), then VDDIO (T+5u..2T+5u)           -> on window vddfirst
*   B  VDD falls with EN high (2T+55u..3T+55u)                  -> off window vddloss
*   C  VDDIO off and on again while VDD stays absent           -> off window vddlate
*   D  VDD returns (5T+115u..6T+115u)                           -> on window vddon
*   E  EN low, high, low 3 us later (mid start-up), high again  -> on window entoggle
* Prints (through meas/post.tcl) vddloss_na and vddlate_na, the largest summed output current in each
* off window, and vddfirst_ok, vddon_ok, entoggle_ok: 1 when each output ends within main_low's band.
.include ../top/iref_top.spice
.include fixture.spice
.param tramp=1u
.param tb={2*tramp+55u} tc={3*tramp+80u} td={5*tramp+115u} te={6*tramp+165u}
.csparam t_b = {tb}
.csparam t_c = {tc}
.csparam t_d = {td}
.csparam t_e = {te}
.csparam t_r = {tramp}
* largest time step: 10 ns on the 1 us ramps (ngspice stops at Q1 with 'timestep too small' as VDDIO
* returns in 1 us with VDD absent, at ss and ff, with 100 ns: doc/failures.md, 21), 100 ns otherwise
.csparam t_max = {min(100n, tramp/100)}
Xdut VDDIO VDD 0 EN RANGE out0 out1 out2 out3 iref_top
Xl0 out0 vload bench_load
Xl1 out1 vload bench_load
Xl2 out2 vload bench_load
Xl3 out3 vload bench_load
Vcore vcore_src 0 pwl(0 0 {tramp} {vcore} {tb} {vcore} {tb+tramp} 0 {td} 0 {td+tramp} {vcore})
Vrail vrail_src 0 pwl(0 0 {tramp+5u} 0 {2*tramp+5u} {vdd} {tc} {vdd} {tc+tramp} 0 {4*tramp+90u} 0
+ {5*tramp+90u} {vdd})
Ven en_logic 0 pwl(0 0 {tramp} {vcore} {tb} {vcore} {tb+tramp} 0 {td} 0 {td+tramp} {vcore}
+ {te} {vcore} {te+20n} 0 {te+10u} 0 {te+10.02u} {vcore} {te+13u} {vcore} {te+13.02u} 0
+ {te+16u} 0 {te+16.02u} {vcore})
Vrg range_logic 0 0
.control
save i(v.xl0.vs) i(v.xl1.vs) i(v.xl2.vs) i(v.xl3.vs)
let tstop = t_e + 66e-6
tran 20n $&tstop 0 $&t_max
set wr_singlescale
set wr_vecnames
let iout0 = i(v.xl0.vs)
let iout1 = i(v.xl1.vs)
let iout2 = i(v.xl2.vs)
let iout3 = i(v.xl3.vs)
wrdata sequence.txt iout0 iout1 iout2 iout3
let T = t_r
let a1 = 2*T + 45e-6
let a2 = 2*T + 55e-6
let b1 = t_b + T + 5e-6
let b2 = t_b + T + 25e-6
let c1 = t_c + 2*T + 15e-6
let c2 = t_c + 2*T + 35e-6
let d1 = t_d + T + 40e-6
let d2 = t_d + T + 50e-6
let e1 = t_e + 56e-6
let e2 = t_e + 66e-6
echo "# main_low's band: 1.6 to 2.4 uA" > sequence.par
echo "on vddfirst $&a1 $&a2 1.6e-6 2.4e-6" >> sequence.par
echo "off vddloss $&b1 $&b2" >> sequence.par
echo "off vddlate $&c1 $&c2" >> sequence.par
echo "on vddon $&d1 $&d2 1.6e-6 2.4e-6" >> sequence.par
echo "on entoggle $&e1 $&e2 1.6e-6 2.4e-6" >> sequence.par
.endc
.end
