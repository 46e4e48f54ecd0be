* ----------------------------------------------------------------------------
* blk_iref_ota.sp  open-loop gain of the OTA, block bench
* ----------------------------------------------------------------------------
* The OTA open loop at the core's operating point, inputs at an npn diode's VBE
.param itail = 1u
Xdut vdd 0 inp inn out tail iref_ota
Vdd vdd 0 {vdd}
Itail vdd tail {itail}
* the non-inverting input sits on a diode-connected npn13G2 at the core current, as VA does
Ibias vdd inp 1u
Xq inp inp 0 0 npn13G2 Nx=1 selft=0
Vdiff inn inp 0
* the driver pair MD1, MD2 of the core is the load
Xmd1 pg out 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
Xmd2 pg out 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
Vpg pg 0 2.4
.control
dc Vdiff -25m 25m 10u
let slope = -deriv(v(out))
let vd = v(inn) - v(inp)
meas dc offset_v find vd when v(out)=0.8
meas dc gain_vv find slope when v(out)=0.8
let offset_mv = offset_v * 1e3
let gain_db = 20 * log10(gain_vv)
echo "offset_mv = $&offset_mv"
echo "gain_db = $&gain_db"
.endc
.end
