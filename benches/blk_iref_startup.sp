* ----------------------------------------------------------------------------
* blk_iref_startup.sp  kick release and rail-monitor release, block bench
* ----------------------------------------------------------------------------
.options num_threads=1

* ---- release: the core emulated at forced equal branch currents ----
* Q1 with R2A on VA, Q2 (eight units) through R1 with R2B on VB, each branch fed the ramped
* current, and PG from two diode-connected mirror units carrying the same current, as MP0a and
* MP0b do. ENB resets the latch to "kick on" for the first 5 us, as at power-up; MD_G is held
* where the OTA holds it. The ramp (1 uA per 100 us) is slow enough to read as DC, and a DC
* sweep was not used because its first operating point may leave the latch off.
Xdut vdd 0 va mdg pg en enb rst iref_startup
Vdd vdd 0 pwl(0 0 2u {vdd})
Ven en 0 pwl(0 0 5u 0 5.1u {vdd})
Venb enb 0 pwl(0 0 2u {vdd} 5u {vdd} 5.1u 0)
Vmdg mdg 0 0.9
Iva vdd sense pwl(0 0.1u 10u 0.1u 330u 3.2u)
Vsense sense va 0
Fvb vdd vb Vsense 1
Fpg pg 0 Vsense 1
XMP0a pg pg vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=1
XMP0b pg pg vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=1

XQ1 va va 0 0 npn13G2 Nx=1 selft=0
XQ2a q2c q2c 0 0 npn13G2 Nx=1 selft=0
XQ2b q2c q2c 0 0 npn13G2 Nx=1 selft=0
XQ2c q2c q2c 0 0 npn13G2 Nx=1 selft=0
XQ2d q2c q2c 0 0 npn13G2 Nx=1 selft=0
XQ2e q2c q2c 0 0 npn13G2 Nx=1 selft=0
XQ2f q2c q2c 0 0 npn13G2 Nx=1 selft=0
XQ2g q2c q2c 0 0 npn13G2 Nx=1 selft=0
XQ2h q2c q2c 0 0 npn13G2 Nx=1 selft=0

* rppd segments of the drawn core (0.5 um x 33.4 um): R1 four, R2A and R2B 32 each
.subckt seg4 a b
XR1 a n1 0 rppd w=0.5u l=33.4u
XR2 n1 n2 0 rppd w=0.5u l=33.4u
XR3 n2 n3 0 rppd w=0.5u l=33.4u
XR4 n3 b 0 rppd w=0.5u l=33.4u
.ends seg4
.subckt seg32 a b
X1 a n1 seg4
X2 n1 n2 seg4
X3 n2 n3 seg4
X4 n3 n4 seg4
X5 n4 n5 seg4
X6 n5 n6 seg4
X7 n6 n7 seg4
X8 n7 b seg4
.ends seg32
XR1 vb q2c seg4
XR2A va 0 seg32
XR2B vb 0 seg32

* ---- rail monitor: a second start-up on a slow rail ramp ----
* PG through 1 MOhm to VSS, so the sense copies carry current as the rail comes up
Xmon rail 0 vam 0 pgm rail 0 rstm iref_startup
Vrail rail 0 pwl(0 0 10u 0 510u {vdd})
Rpgm pgm 0 1meg
Vvam vam 0 0.6

* Both start from all nodes at 0 V (uic), the state of a dead rail: no operating point of the
* monitor at 0 V converges.
.csparam vdd_c = {vdd}
.control
save v(va) v(vb) v(xdut.v3) v(xdut.y) v(xdut.koff) v(rail) v(rstm) i(vsense)
tran 0.2u 540u 0 0.5u uic
let half = vdd_c / 2
let vd = v(va) - v(vb)
let av3 = v(va) - v(xdut.v3)
let ibr = i(vsense)

* release: the latch turns the kick off
meas tran t_nom when vd=0 fall=last
meas tran t_rel when v(xdut.koff)=$&half rise=1 from=10u
meas tran inom_a find ibr at=t_nom
meas tran irel_a find ibr at=t_rel
meas tran av3_rel find av3 at=t_rel
meas tran av3_op find av3 at=t_nom
meas tran y_rel find v(xdut.y) at=t_rel
let inom_ua = inom_a * 1e6
let irel_ua = irel_a * 1e6
let release_pct = 100 * irel_a / inom_a
let release_mv = av3_rel * 1e3
let vav3_op_mv = av3_op * 1e3
let release_room_mv = (av3_op - av3_rel) * 1e3
echo "inom_ua = $&inom_ua"
echo "irel_ua = $&irel_ua"
echo "release_pct = $&release_pct"
echo "release_mv = $&release_mv"
echo "vav3_op_mv = $&vav3_op_mv"
echo "release_room_mv = $&release_room_mv"
echo "y_release_v = $&y_rel"

* rail monitor: the rail where RST last falls through half the rail; a monitor that never
* rises above half the rail on the ramp releases at 0 V
let over = v(rstm) - 0.5 * v(rail)
meas tran over_max max over from=20u
if over_max > 0
  meas tran t_rst when over=0 fall=last
  meas tran rst_release_v find v(rail) at=t_rst
else
  let rst_release_v = 0
end
echo "rst_release_v = $&rst_release_v"

* RST's highest level on the ramp, in % of the rail, once the rail is above 0.5 V
let t_half = 10e-6 + 500e-6 * 0.5 / vdd_c
let rst_share = v(rstm) / max(v(rail), 0.1)
meas tran rst_peak max rst_share from=$&t_half
let rst_peak_pct = 100 * rst_peak
echo "rst_peak_pct = $&rst_peak_pct"
.endc
.end
