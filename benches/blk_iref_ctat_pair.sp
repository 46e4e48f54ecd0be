* ----------------------------------------------------------------------------
* blk_iref_ctat_pair.sp  R2A against R2B, block bench
* ----------------------------------------------------------------------------
* R2A and R2B each fed from the rail through an equal bench resistor
.param rfeed = 2.2Meg
.csparam rfeed_c = {rfeed}
Xdut va vb 0 iref_ctat_pair
Vdd vdd 0 {vdd}
Rfa vdd va {rfeed}
Rfb vdd vb {rfeed}
.control
op
let r2a = v(va) * rfeed_c / (v(vdd) - v(va))
let r2b = v(vb) * rfeed_c / (v(vdd) - v(vb))
let r2a_kohm = r2a / 1e3
let r2b_kohm = r2b / 1e3
let r2_match_pct = 100 * (r2a / r2b - 1)
echo "r2a_kohm = $&r2a_kohm"
echo "r2b_kohm = $&r2b_kohm"
echo "r2_match_pct = $&r2_match_pct"
.endc
.end
