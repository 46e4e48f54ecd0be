# ------------------------------------------------------------------
# iref_startup.tcl  sense diodes, comparator, kick latch, headroom replica
# ------------------------------------------------------------------

source [file dirname [info script]]/common.tcl

gds readonly true
gds read $kit/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
new_top iref_startup

# ------------------------------------------------------------------
# units
# ------------------------------------------------------------------

# The generator's ring sits l/2 + 0.7 from a unit's centre across and
# w/2 + 0.59 along; drain and source strips at -/+ (l/2 + 0.19), gate
# pads at +/- (w/2 + 0.22). Units of one height abut with shared bars.
proc half_x {l} { return [expr {$l / 2.0 + 0.7}] }
proc half_y {w} { return [expr {$w / 2.0 + 0.59}] }

# On 0.3 um wide devices the gate pad would run beside the drain and
# source vias, so it covers only the middle half of the gate.
proc unit_def {type w l} {
    set key $type/$w/$l
    if {![info exists ::defs($key)]} {
        set cover [expr {$w < 0.5 ? 50 : 100}]
        set ::defs($key) [unit_cell sg13_hv_$type w $w l $l nf 1 guard 1 polycov $cover viagate $cover]
    }
    return $::defs($key)
}

# The generator's drain and source metal on narrow units, and its gate
# pads on short ones, are under the minimum Metal1 and Metal2 areas.
proc strip_pads {x y w} {
    if {$w < 0.5} { rect m1 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}] }
    if {$w != 0.5} { square m2 $x $y 0.2 }
}

proc gate_pad {x y w l} {
    if {$w < 0.5 || $l >= 1} { return }
    set yc [expr {$y - $w / 2.0 - 0.22}]
    rect m2 [expr {$x - 0.14}] [expr {$yc - 0.445}] [expr {$x + 0.14}] [expr {$yc + 0.145}]
}

# ------------------------------------------------------------------
# channels: buses between rows
# ------------------------------------------------------------------

# Each channel holds the buses of the row below it (Metal3, reached by
# Metal2 from gate pads and ring tops) under those of the row above
# (Metal4, reached by Metal3 from drains and sources). In a channel of
# mode m4 the lower row's Metal2 lands on Metal4 buses as well. Buses
# and trunks stay under 0.39 um wide, where the wide-metal spacing of
# 0.24 um would apply.
set bus_pitch 0.6
set bus_half  0.19
set margin    0.6

proc open_channel {name y_bottom mode up down} {
    set y [expr {$y_bottom + $::margin + $::bus_pitch / 2.0}]
    foreach net $up {
        set ::bus($name,up,$net) $y
        set ::bus_layer($name,up,$net) [expr {$mode eq "m4" ? "m4" : "m3"}]
        set y [expr {$y + $::bus_pitch}]
    }
    foreach net $down {
        set ::bus($name,down,$net) $y
        set ::bus_layer($name,down,$net) m4
        set y [expr {$y + $::bus_pitch}]
    }
    return [expr {$y - $::bus_pitch / 2.0 + $::margin}]
}

proc bus_y {channel direction net} {
    if {![info exists ::bus($channel,$direction,$net)]} {
        error "no $direction bus for $net in channel $channel"
    }
    return $::bus($channel,$direction,$net)
}

proc touch {channel direction net x} {
    set key $channel,$direction,$net
    if {![info exists ::span($key)]} {
        set ::span($key) [list $x $x]
    } else {
        lassign $::span($key) x1 x2
        set ::span($key) [list [expr {min($x1, $x)}] [expr {max($x2, $x)}]]
    }
}

# Metal2 up from (x, y) to a bus of the channel above
proc up {x y channel net {direction up}} {
    set yb [bus_y $channel $direction $net]
    rect m2 [expr {$x - 0.1}] [expr {min($y, $yb)}] [expr {$x + 0.1}] [expr {max($y, $yb)}]
    square via2 $x $yb 0.2
    if {$::bus_layer($channel,$direction,$net) eq "m4"} { square via3 $x $yb 0.2 }
    touch $channel $direction $net $x
}

# Metal3 down from (x, y) to a bus of the channel below
proc down {x y channel net} {
    set yb [bus_y $channel down $net]
    square via2 $x $y 0.2
    rect m3 [expr {$x - 0.15}] $yb [expr {$x + 0.15}] $y
    square via3 $x $yb 0.2
    touch $channel down $net $x
}

# ------------------------------------------------------------------
# rows of units with shared rings
# ------------------------------------------------------------------

# a unit: name type w l drain gate source, optionally "h" for the drain
# on the right. The ring carries ring_net; a drain or source on that net
# is tied to the ring on Metal1, and a gate on it to the top bar.
proc group {x_bar y ring_net units below above {tie down}} {
    set x $x_bar
    foreach u $units {
        lassign $u name type w l drain gate source flip
        set hx [half_x $l]
        set hy [half_y $w]
        set xc [expr {$x + $hx}]
        if {$flip eq "h"} {
            place [unit_def $type $w $l] $name $xc $y h
            set xd [expr {$xc + $l / 2.0 + 0.19}]
            set xs [expr {$xc - $l / 2.0 - 0.19}]
        } else {
            place [unit_def $type $w $l] $name $xc $y
            set xd [expr {$xc - $l / 2.0 - 0.19}]
            set xs [expr {$xc + $l / 2.0 + 0.19}]
        }
        foreach {xt net} [list $xd $drain $xs $source] {
            strip_pads $xt $y $w
            if {$net eq $ring_net} {
                set xb [expr {$xt < $xc ? $xc - $hx : $xc + $hx}]
                rect m1 [expr {min($xt, $xb)}] [expr {$y - 0.08}] [expr {max($xt, $xb)}] [expr {$y + 0.08}]
                if {$w == 0.5} {
                    set xo [expr {$xt < $xc ? $xb - 0.3 : $xb + 0.3}]
                    rect m2 [expr {min($xt, $xo) - 0.1}] [expr {$y - 0.1}] [expr {max($xt, $xo) + 0.1}] [expr {$y + 0.1}]
                }
            } elseif {$net ne "-"} {
                down $xt $y $below $net
            }
        }
        gate_pad $xc $y $w $l
        set yg [expr {$y + $w / 2.0 + 0.22}]
        if {$gate eq $ring_net} {
            rect m1 [expr {$xc - 0.2}] $yg [expr {$xc + 0.2}] [expr {$y + $hy}]
        } else {
            up $xc $yg $above $gate
        }
        set x [expr {$x + 2 * $hx}]
    }
    if {$tie eq "down"} {
        rect m1 [expr {$x_bar - 1.0}] [expr {$y - 0.3}] $x_bar [expr {$y + 0.3}]
        square via1 [expr {$x_bar - 0.6}] $y 0.2
        down [expr {$x_bar - 0.6}] $y $below $ring_net
    }
    return $x
}

proc group_width {units} {
    set width 0
    foreach u $units { set width [expr {$width + 2 * [half_x [lindex $u 3]]}] }
    return $width
}

# ------------------------------------------------------------------
# MU stack, four 0.3u / 80u units
# ------------------------------------------------------------------

set stack_pitch [expr {2 * [half_y 0.3]}]
set strip [expr {80 / 2.0 + 0.19}]

# units from the bottom; each series node is joined at one end on Metal2
proc stack {type y0 names flips} {
    set k 0
    foreach name $names flip $flips {
        set y [expr {$y0 + $k * $::stack_pitch}]
        if {$flip eq "h"} {
            place [unit_def $type 0.3 80] $name 0 $y h
        } else {
            place [unit_def $type 0.3 80] $name 0 $y
        }
        strip_pads -$::strip $y 0.3
        strip_pads $::strip $y 0.3
        incr k
    }
}

proc stack_link {x y1 y2} {
    rect m2 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
}

# all four gates on one Metal2 spine at the centre
proc stack_gates {y0} {
    set y_lo [expr {$y0 - 0.37 - 0.15}]
    set y_hi [expr {$y0 + 3 * $::stack_pitch + 0.37 + 0.15}]
    rect m2 -0.5 $y_lo 0.5 $y_hi
    return [expr {$y0 + 3 * $::stack_pitch + 0.37}]
}

# ------------------------------------------------------------------
# floorplan, from the bottom
# ------------------------------------------------------------------

set ch12_top [open_channel ch12 0.0 m4 {VDDIO} {}]
set y_mu [expr {$ch12_top + 0.77 + [half_y 0.3]}]
set y_mu_top [expr {$y_mu + 3 * $stack_pitch + [half_y 0.3] + 0.77}]

# the npn row's substrate ring 1 um above the MU stack's well
set npn_x  6.7
set npn_y0 [expr {$y_mu_top + 1.0 + 1.0 + 3.93}]
set npn_top [expr {$npn_y0 + 4.4 + 1.0}]

set ch34_top [open_channel ch34 $npn_top m3 {V3 VSS} {CT D1 Y KOFF KON MD_G RST RS HB HD OK STV VSS D3 VDDIO}]
set y4 [expr {$ch34_top + [half_y 4] + 0.15}]
set band4_top [expr {$y4 + [half_y 4] + 0.15}]

set ch45_top [open_channel ch45 $band4_top m3 {VA V3 D3 D1 KON KOFF ENB RST HB STV OK Y MD_G} {V3 CT KE PG T2 D3 VDDIO HB O1 OK RST KOFF MD_G KON}]
set y5 [expr {$ch45_top + [half_y 4] + 0.77}]
set band5_top [expr {$y5 + [half_y 4] + 0.77}]

set ch5t_top [open_channel ch5t $band5_top m3 {PG V3 ENB EN HB STV OK KON KOFF} {}]

# ------------------------------------------------------------------
# MU stack: VDDIO to STV, gates on VSS
# ------------------------------------------------------------------

# MU4 at the bottom, MU1 on top; STV leaves MU4's drain on the left and
# climbs outside the stack and the npn ring to its bus above them. The
# gates join the npn ring, and the well's ring drops to VDDIO below.
stack pmos $y_mu {XMU4 XMU3 XMU2 XMU1} {{} h {} h}
set y_k [list $y_mu [expr {$y_mu + $stack_pitch}] [expr {$y_mu + 2 * $stack_pitch}] [expr {$y_mu + 3 * $stack_pitch}]]
stack_link $strip [lindex $y_k 0] [lindex $y_k 1]
stack_link -$strip [lindex $y_k 1] [lindex $y_k 2]
stack_link $strip [lindex $y_k 2] [lindex $y_k 3]
rect m1 [expr {-$strip - 0.51}] [expr {[lindex $y_k 3] - 0.08}] -$strip [expr {[lindex $y_k 3] + 0.08}]
set x_rst [expr {-$strip - 1.3}]
rect m2 $x_rst [expr {[lindex $y_k 0] - 0.15}] -$strip [expr {[lindex $y_k 0] + 0.15}]
up [expr {$x_rst + 0.1}] [lindex $y_k 0] ch34 STV down
set y_ring [expr {$npn_y0 - 3.93 - 0.5}]
rect m2 -0.1 [stack_gates $y_mu] 0.1 $y_ring
square via1 0 $y_ring 0.2
set y_bar [expr {$y_mu - [half_y 0.3]}]
square via1 25.0 $y_bar 0.2
up 25.0 $y_bar ch12 VDDIO

# ------------------------------------------------------------------
# Q3A to Q3H in one row, a dummy at each end
# ------------------------------------------------------------------

# tracks on Metal2 at these offsets from a cell's centre
array set track {VSS 1.5 V3 2.3}
set npn_left -33.5
set names {XQ3D0 XQ3A XQ3B XQ3C XQ3D XQ3E XQ3F XQ3G XQ3H XQ3D1}
set ring_top [expr {$npn_y0 + 4.4}]
set ring_bot [expr {$npn_y0 - 3.93}]
for {set k 0} {$k < 10} {incr k} {
    set x [expr {$npn_left + 3.35 + $npn_x * $k}]
    set y $npn_y0
    set net [expr {$k == 0 || $k == 9 ? "VSS" : "V3"}]
    place npn13G2 [lindex $names $k] $x $y

    # collector to base on Metal1, then to the net's track
    rect m1 [expr {$x + 0.6}] [expr {$y - 1.26}] [expr {$x + 0.925}] [expr {$y + 1.25}]
    set xt [expr {$x + $track($net)}]
    rect m1 [expr {$x + 0.6}] [expr {$y + 1.01}] [expr {$xt + 0.2}] [expr {$y + 1.25}]
    square via1 $xt [expr {$y + 1.13}] 0.2

    # emitter pad to the VSS track, which ends on the ring
    rect m2 [expr {$x + 0.9}] [expr {$y - 0.5}] [expr {$x + $track(VSS) + 0.2}] [expr {$y + 0.5}]
    set xv [expr {$x + $track(VSS)}]
    rect m2 [expr {$xv - 0.2}] [expr {$y - 0.5}] [expr {$xv + 0.2}] [expr {$ring_top + 0.7}]
    square via1 $xv [expr {$ring_top + 0.5}] 0.2
    if {$net eq "V3"} {
        set xt [expr {$x + $track(V3)}]
        rect m2 [expr {$xt - 0.2}] [expr {$y + 0.93}] [expr {$xt + 0.2}] [expr {$y + 1.33}]
        up $xt [expr {$y + 1.13}] ch34 V3
    }
    if {$k == 0 || $k == 9} {
        up $xv [expr {$ring_top + 0.7}] ch34 VSS
    }
}
ptap_ring [expr {$npn_left - 0.6}] $ring_bot [expr {$npn_left + 10 * $npn_x + 0.6}] $ring_top

# ------------------------------------------------------------------
# MIM capacitors over the npn row
# ------------------------------------------------------------------

# CKON's KON plate sits over the end dummy, away from V3's tracks
array set cap_size {XCP 8 XCKON 4 XCKOFF 4}
array set cap_x    {XCP -20.0 XCKOFF -8.0 XCKON 29.0}
array set cap_top  {XCP VDDIO XCKON VDDIO XCKOFF KOFF}
array set cap_bot  {XCP STV XCKON KON XCKOFF VSS}

foreach name {XCP XCKON XCKOFF} {
    set size $cap_size($name)
    set half [expr {$size / 2.0 + 0.6}]
    set xc $cap_x($name)
    set yc $npn_y0
    place [unit_cell cap_cmim w $size l $size] $name $xc $yc

    # top plate: TopMetal1 up to a via stack on its bus
    set yb [bus_y ch34 down $cap_top($name)]
    rect m6 [expr {$xc - 1.0}] [expr {$yc + $size / 2.0 - 1.0}] [expr {$xc + 1.0}] [expr {$yb + 1.0}]
    rect via5 [expr {$xc - 0.5}] [expr {$yb - 0.5}] [expr {$xc + 0.5}] [expr {$yb + 0.5}]
    rect m5   [expr {$xc - 0.8}] [expr {$yb - 0.8}] [expr {$xc + 0.8}] [expr {$yb + 0.8}]
    rect via4 [expr {$xc - 0.5}] [expr {$yb - $::bus_half}] [expr {$xc + 0.5}] [expr {$yb + $::bus_half}]
    touch ch34 down $cap_top($name) $xc

    # bottom plate: Metal5 up from its left edge
    set xm [expr {$xc - $half + 0.25}]
    set yb [bus_y ch34 down $cap_bot($name)]
    rect m5 [expr {$xm - 0.25}] [expr {$yc + $half - 0.1}] [expr {$xm + 0.25}] [expr {$yb + 0.3}]
    rect via4 [expr {$xm - 0.2}] [expr {$yb - $::bus_half}] [expr {$xm + 0.2}] [expr {$yb + $::bus_half}]
    touch ch34 down $cap_bot($name) $xm
}

# ------------------------------------------------------------------
# comparator, latch and switches
# ------------------------------------------------------------------

# comparator pair ABBA in its own well on CT, dummies at the ends
set pair {
    {XDC0  pmos 2 2 CT CT CT}
    {XMC1a pmos 2 2 D1 VA CT}
    {XMC2a pmos 2 2 Y  V3 CT}
    {XMC2b pmos 2 2 Y  V3 CT}
    {XMC1b pmos 2 2 D1 VA CT}
    {XDC1  pmos 2 2 CT CT CT}
}
# loads ABBA, then the latch and switches, all w = 1 um
set nrow {
    {XDN0  nmos 1 2   VSS  VSS  VSS}
    {XML1a nmos 1 2   D1   D1   VSS}
    {XML2a nmos 1 2   Y    D1   VSS}
    {XML2b nmos 1 2   Y    D1   VSS}
    {XML1b nmos 1 2   D1   D1   VSS}
    {XDN1  nmos 1 2   VSS  VSS  VSS}
    {XMLAN nmos 1 0.5 KOFF KON  VSS}
    {XMLBN nmos 1 0.5 KON  KOFF VSS}
    {XMRE  nmos 1 0.5 KOFF ENB  VSS}
    {XMRR  nmos 1 0.5 KOFF RST  VSS}
    {XMEN1 nmos 1 0.5 MD_G ENB  VSS}
    {XMN3  nmos 1 4   D3   D3   VSS}
    {XMN3B nmos 1 4   HB   D3   VSS}
    {XMHS  nmos 1 0.5 HB   OK   HD}
    {XMO3  nmos 1 0.5 OK   HB   VSS}
    {XMO4  nmos 1 0.5 OK   STV  VSS}
    {XMIN  nmos 1 0.5 RST  OK   VSS}
}
set wide {
    {XMSET nmos 2 1   KON Y   VSS}
    {XMRS  nmos 2 0.5 RS  KON VSS}
}
set clamp {
    {XMRP  nmos 4 4   MD_G MD_G RS}
    {XMN3C nmos 4 1.6 STV  D3   VSS}
}

set x [expr {-38.0}]
set x [group $x $y4 CT $pair ch34 ch45]
set x [group [expr {$x + 3.0}] $y4 VSS $nrow ch34 ch45]
set x [group [expr {$x + 2.0}] $y4 VSS $wide ch34 ch45]
set x [group [expr {$x + 2.0}] $y4 VSS $clamp ch34 ch45]

# MYR and MYE share their drain on Y across the middle bar
set x [expr {$x + 2.0}]
set reset {
    {XMYR nmos 0.5 0.5 - RST VSS h}
    {XMYE nmos 0.5 0.5 - ENB VSS}
}
set x_end [group $x $y4 VSS $reset ch34 ch45]
set x_mid [expr {$x + 2 * [half_x 0.5]}]
rect m2 [expr {$x_mid - 0.61}] [expr {$y4 - 0.145}] [expr {$x_mid + 0.61}] [expr {$y4 + 0.145}]
down $x_mid $y4 ch34 Y

# MN3D, the hysteresis leg, alone at 0.3 um
set x_nmos_end [group [expr {$x_end + 2.0}] $y4 VSS {{XMN3D nmos 0.3 8 HD D3 VSS}} ch34 ch45]

# ------------------------------------------------------------------
# PMOS on VDDIO, and MP3 in its own well on T2
# ------------------------------------------------------------------

set mirror {
    {XMS3 pmos 4 4 V3 PG VDDIO}
    {XMST pmos 4 4 CT PG VDDIO}
}
set small {
    {XMKE  pmos 1 0.5 KE   ENB VDDIO}
    {XMEN3 pmos 1 0.5 PG   EN  VDDIO}
    {XMO1  pmos 1 0.5 O1   HB  VDDIO}
    {XMO2  pmos 1 0.5 OK   STV O1}
    {XMIP  pmos 1 0.5 RST  OK  VDDIO}
}
set replica {
    {XMT2 pmos 1 8  T2 PG VDDIO h}
    {XMT3 pmos 1 11 HB PG VDDIO}
}
set long {
    {XMLAP pmos 0.3 10 KOFF KON  VDDIO}
    {XMK   pmos 0.3 14 MD_G KOFF KE}
    {XMLBP pmos 0.3 20 KON  KOFF VDDIO}
}
set monitor {
    {XMP3 pmos 0.3 14 D3 V3 T2}
}

set x [expr {-37.0}]
set x [group $x $y5 VDDIO $mirror ch45 ch5t]
set x [group [expr {$x + 1.4}] $y5 VDDIO $small ch45 ch5t]
set x [group [expr {$x + 1.4}] $y5 VDDIO $replica ch45 ch5t]
set x [group [expr {$x + 1.4}] $y5 VDDIO $long ch45 ch5t]
set x_pmos_end [group [expr {$x + 3.6}] $y5 T2 $monitor ch45 ch5t]

# ------------------------------------------------------------------
# buses and trunks
# ------------------------------------------------------------------

set ports {VDDIO VSS VA MD_G PG EN ENB RST}
foreach key [array names span] {
    lassign [split $key ,] channel direction net
    lappend buses_of($net) $key
}

# A net with buses in more than one place, or a port, gets a Metal2 trunk
# beside the rows. Ports are outermost: the core's on the left, the
# control's and the mirror's on the right.
set left_order  {VA MD_G PG HB VSS D3 V3 CT D1 Y}
set right_order {EN ENB RST VDDIO KON KOFF KE RS STV OK}
set x_left  -42.2
set x_right [expr {max(42.2, max($x_nmos_end, $x_pmos_end) + 1.0)}]
foreach side {left right} {
    set trunks {}
    foreach net [set ${side}_order] {
        if {[llength $buses_of($net)] > 1 || $net in $ports} { lappend trunks $net }
    }
    set k 0
    foreach net [lreverse $trunks] {
        set step [expr {0.55 + $bus_pitch * $k}]
        set trunk_x($net) [expr {$side eq "left" ? $x_left - $step : $x_right + $step}]
        incr k
    }
}

foreach net [array names buses_of] {
    set trunk [info exists trunk_x($net)]
    set ys {}
    foreach key $buses_of($net) {
        lassign $span($key) x1 x2
        set y $bus($key)
        set layer $bus_layer($key)
        if {$trunk} {
            set x1 [expr {min($x1, $trunk_x($net))}]
            set x2 [expr {max($x2, $trunk_x($net))}]
            square via2 $trunk_x($net) $y 0.2
            if {$layer eq "m4"} { square via3 $trunk_x($net) $y 0.2 }
        }
        rect $layer [expr {$x1 - 0.2}] [expr {$y - $bus_half}] [expr {$x2 + 0.2}] [expr {$y + $bus_half}]
        lappend ys $y
    }
    if {$trunk} {
        set xt $trunk_x($net)
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.6}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.6}]
        rect m2 [expr {$xt - $bus_half}] $y1 [expr {$xt + $bus_half}] $y2
        set trunk_span($net) [list $y1 $y2]
    }
}

# ------------------------------------------------------------------
# ports, and labels that keep the probed nets' names
# ------------------------------------------------------------------

foreach net $ports {
    set xt $trunk_x($net)
    lassign $trunk_span($net) y1 y2
    set ym [expr {($y1 + $y2) / 2.0}]
    port_label $net m2 [expr {$xt - 0.2}] [expr {$ym - 0.2}] [expr {$xt + 0.2}] [expr {$ym + 0.2}]
}
foreach net {KON KOFF V3} {
    set key [lindex $buses_of($net) 0]
    set y $bus($key)
    set x [lindex $span($key) 0]
    port_label $net $bus_layer($key) [expr {$x - 0.2}] [expr {$y - $bus_half}] [expr {$x + 0.2}] [expr {$y + $bus_half}]
}

write_top iref_startup
quit -noprompt
