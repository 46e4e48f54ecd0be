* ----------------------------------------------------------------------------
* blk_iref_startup.sp  kick release and reset against the OTA drop-out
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

* ---- RST on a slow rail, the core emulated ----
* A second start-up on a rail that rises in 500 us, holds, and falls in 500 us. The emulated core
* is the master diode pair (as MP0a, MP0b) under two driver units biased for 2 uA from a fixed
* supply, and VA from a two-unit copy into Q1 and R2A, so its current collapses as the rail loses
* headroom. The OTA's input stage (tail MT, pair M1, M2, loads M3, M4) sits on the same rail, and
* the rail where its tail reaches 95% of its full-rail current is the drop-out rail.
Vmon rail railsu 0
Xmon railsu 0 vam 0 pgm rail 0 rstm iref_startup
Vrail rail 0 pwl(0 0 10u 0 510u {vdd} 560u {vdd} 1060u 0)
XMP0c pgm pgm rail rail sg13_hv_pmos w=4u l=4u ng=1 m=1
XMP0d pgm pgm rail rail sg13_hv_pmos w=4u l=4u ng=1 m=1
XMDa pgm mdb 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
XMDb pgm mdb 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
Vfix fix 0 3.3
Ibias fix mdb 2u
XMDc mdb mdb 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
XMDd mdb mdb 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
Vma rail rma 0
XMAc vam pgm rma rail sg13_hv_pmos w=4u l=4u ng=1 m=1
XMAd vam pgm rma rail sg13_hv_pmos w=4u l=4u ng=1 m=1
XQ1m vam vam 0 0 npn13G2 Nx=1 selft=0
XR2m vam 0 seg32

Vmt rail rmt 0
XMTo tlo pgm rmt rail sg13_hv_pmos w=4u l=4u ng=1 m=1
XM1o d1o vam tlo tlo sg13_hv_pmos w=10u l=4u ng=1 m=1
XM2o d2o vam tlo tlo sg13_hv_pmos w=10u l=4u ng=1 m=1
XM3o d1o d1o 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1
XM4o d2o d2o 0 0 sg13_hv_nmos w=4u l=4u ng=1 m=1

* Both start from all nodes at 0 V (uic), the state of a dead rail: no operating point of the
* monitor at 0 V converges.
.csparam vdd_c = {vdd}
.control
save v(va) v(vb) v(xdut.v3) v(xdut.y) v(xdut.koff) v(rail) v(rstm) i(vsense) i(vmon) i(vma) i(vmt)
tran 0.2u 1070u 0 0.5u uic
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

* drop-out rail of the OTA's tail on the rising rail
meas tran imt_full find i(vmt) at=555u
let imt_run = 0.95 * imt_full
meas tran t_dropout when i(vmt)=$&imt_run rise=1 from=20u to=510u
meas tran dropout_v find v(rail) at=t_dropout
echo "dropout_v = $&dropout_v"

* static current once released: the start-up's supply current less its two sense copies (MS3,
* MST), counted as one copy of the two-unit MA
meas tran imon_a find i(vmon) at=555u
meas tran ima_a find i(vma) at=555u
let static_ua = (imon_a - ima_a) * 1e6
echo "static_ua = $&static_ua"

* RST on the rising rail: above half the rail where the rail passes the drop-out rail, then the
* rail where it last falls through half the rail. Without that assertion no figure is printed.
let over = v(rstm) - 0.5 * v(rail)
meas tran over_dropout find over at=t_dropout
if over_dropout > 0
  meas tran t_rst when over=0 fall=last from=20u to=510u
  meas tran rst_release_v find v(rail) at=t_rst
  let rst_rise_room_mv = (rst_release_v - dropout_v) * 1e3
  echo "rst_release_v = $&rst_release_v"
  echo "rst_rise_room_mv = $&rst_rise_room_mv"
end

* RST on the falling rail: the rail where it first rises through half the rail
meas tran over_fall max over from=560u
if over_fall > 0
  meas tran t_assert when over=0 rise=1 from=560u
  meas tran rst_assert_v find v(rail) at=t_assert
  let rst_fall_room_mv = (rst_assert_v - dropout_v) * 1e3
  echo "rst_assert_v = $&rst_assert_v"
  echo "rst_fall_room_mv = $&rst_fall_room_mv"
end

* hysteresis, and RST's edges while the rail is above the drop-out rail after the release
* (one release, one assertion where RST is clean); both printed only where both were seen
if over_dropout > 0
  if over_fall > 0
    let rst_hyst_mv = (rst_release_v - rst_assert_v) * 1e3
    echo "rst_hyst_mv = $&rst_hyst_mv"
    let above = over gt 0
    let window = (time gt t_dropout) * (v(rail) gt dropout_v)
    let npoints = length(above)
    let change = abs(above[1,$&npoints - 1] - above[0,$&npoints - 2]) * window[1,$&npoints - 1]
    let rst_edges = mean(change) * length(change)
    echo "rst_edges = $&rst_edges"
  end
end
.endc
.end
