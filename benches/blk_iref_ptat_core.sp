* ----------------------------------------------------------------------------
* blk_iref_ptat_core.sp  PTAT current under forced currents, block bench
* ----------------------------------------------------------------------------
* Q1 and the Q2 branch with R1 fed equal forced currents, the mirror off
Xdut vdd 0 va vb vdd 0 tail iref icas vdd iref_ptat_core
Vdd vdd 0 {vdd}
Vtail tail 0 0
Viref iref 0 0
Vicas icas 0 0
* VB's branch takes a copy of VA's current
Iva vdd sense 1u
Vsense sense va 0
Fvb vdd vb Vsense 1
.control
dc Iva 0.2u 2u 2n
let vd = v(va) - v(vb)
meas dc iptat_a when vd=0
let iptat_ua = iptat_a * 1e6
echo "iptat_ua = $&iptat_ua"
dc Iva 1u 1u 1u
let dvbe_mv = (v(va) - v(xdut.q2c)) * 1e3
echo "dvbe_mv = $&dvbe_mv"
.endc
.end
