# ------------------------------------------------------------------
# iref_ctrl_ls.tcl  level shifters, VDD detector and output gates
# ------------------------------------------------------------------

source [file dirname [info script]]/common.tcl
new_top iref_ctrl_ls

# ------------------------------------------------------------------
# devices, left to right in clusters
# ------------------------------------------------------------------

# each device: name model w l left-net gate-net right-net; every unit has its
# own guard ring, and rings of neighbours in a row coincide
set clusters {
    inverters {
        {MI1P sg13_lv_pmos 1 0.5 VDD EN enb_c}
        {MI2P sg13_lv_pmos 1 0.5 en_c enb_c VDD}
        {MI3P sg13_lv_pmos 1 0.5 VDD RANGE rngb_c}
        {MI4P sg13_lv_pmos 1 0.5 rng_c rngb_c VDD}
    } {
        {MI1N sg13_lv_nmos 0.5 0.5 VSS EN enb_c}
        {MI2N sg13_lv_nmos 0.5 0.5 en_c enb_c VSS}
        {MI3N sg13_lv_nmos 0.5 0.5 VSS RANGE rngb_c}
        {MI4N sg13_lv_nmos 0.5 0.5 rng_c rngb_c VSS}
    }
    shift_en {
        {MP1 sg13_hv_pmos 0.3 6 xb x VDDIO}
        {MP2 sg13_hv_pmos 0.3 6 VDDIO xb x}
    } {
        {MN1 sg13_hv_nmos 8 0.45 xb en_c VSS}
        {MN2 sg13_hv_nmos 8 0.45 VSS enb_c x}
    }
    shift_range {
        {MP3 sg13_hv_pmos 0.3 6 rb r VDDIO}
        {MP4 sg13_hv_pmos 0.3 6 VDDIO rb r}
    } {
        {MN3 sg13_hv_nmos 8 0.45 rb rng_c VSS}
        {MN4 sg13_hv_nmos 8 0.45 VSS rngb_c r}
    }
    detector {
        {MDIP sg13_hv_pmos 0.3 1 VDDIO det vok}
        {MD2P sg13_hv_pmos 1 0.4 detb vok VDDIO}
    } {
        {MDIN sg13_hv_nmos 0.6 0.45 VSS det vok}
        {MD2N sg13_hv_nmos 0.5 0.45 detb vok VSS}
        {MD sg13_hv_nmos 0.3 3.5 det VDD VSS}
    }
    gates_en {
        {MO1P sg13_hv_pmos 2 0.4 VDDIO xb o1}
        {MO2P sg13_hv_pmos 2 0.4 o1 detb EN_HV}
        {MA1P sg13_hv_pmos 1 0.4 VDDIO x ENB_HV}
        {MA2P sg13_hv_pmos 1 0.4 ENB_HV vok VDDIO}
    } {
        {MO1N sg13_hv_nmos 0.5 0.45 VSS xb EN_HV}
        {MO2N sg13_hv_nmos 0.5 0.45 EN_HV detb VSS}
        {MA1N sg13_hv_nmos 1 0.45 ENB_HV x a1}
        {MA2N sg13_hv_nmos 1 0.45 a1 vok VSS}
    }
    gates_range {
        {MB1P sg13_hv_pmos 2 0.4 VDDIO rb b1}
        {MB3P sg13_hv_pmos 2 0.4 b1 RNGB_HV RNG_HV}
        {MB4P sg13_hv_pmos 2 0.4 RNGB_HV RNG_HV b2}
        {MB2P sg13_hv_pmos 2 0.4 b2 r VDDIO}
    } {
        {MB1N sg13_hv_nmos 0.5 0.45 VSS rb RNG_HV}
        {MB3N sg13_hv_nmos 0.5 0.45 RNG_HV RNGB_HV VSS}
        {MB4N sg13_hv_nmos 0.5 0.45 VSS RNG_HV RNGB_HV}
        {MB2N sg13_hv_nmos 0.5 0.45 RNGB_HV r VSS}
    }
}

# links: the gap (before cluster k, 0 being the left edge) where a net that
# reaches more than one channel goes from one to the next
array set link_gap {
    VDD 1  enb_c 1  en_c 1  rngb_c 1  rng_c 1
    xb 1   x 2      rb 2    r 3       VSS 3
    det 4  vok 4    detb 4
    EN_HV 5  ENB_HV 5  RNG_HV 6  RNGB_HV 6
}

# ring outer half sizes, S/D strip and gate contact offsets of the kit's units
proc half_x {l} { return [expr {$l / 2.0 + 0.85}] }
proc half_y {w} { return [expr {$w / 2.0 + 0.74}] }
proc sd_x   {l} { return [expr {$l / 2.0 + 0.19}] }
proc gate_y {w} { return [expr {$w / 2.0 + 0.22}] }

# Narrow units get no metal2 along the gate, which would crowd their S/D vias;
# the gate is reached through one Via1 at its middle instead.
proc unit_of {model w l} {
    set key $model/$w/$l
    if {![info exists ::units($key)]} {
        set params [list w $w l $l nf 1 guard 1]
        if {$w < 0.5} { lappend params viagate 0 }
        set ::units($key) [unit_cell $model {*}$params]
    }
    return $::units($key)
}

# ------------------------------------------------------------------
# placement
# ------------------------------------------------------------------

set ring 0.3
set track_pitch 0.7
set link_pitch 0.7
set tie_room 1.4
set gap_margin 0.6

# links in each gap, and the gap widths that hold them
foreach net [array names link_gap] { lappend links_in($link_gap($net)) $net }
# Rings of units of one width coincide. Their contact rows would not line up
# between units of different widths, so those rings stand 0.45 um apart,
# close enough for the thick-oxide and well layers to merge.
proc step {previous device} {
    if {$previous eq ""} { return 0 }
    set overlap [expr {[lindex $previous 2] == [lindex $device 2] ? $::ring : -0.45}]
    return [expr {[half_x [lindex $previous 3]] + [half_x [lindex $device 3]] - $overlap}]
}
proc row_width {row} {
    set width 0
    set previous ""
    foreach device $row {
        set width [expr {$width + [step $previous $device]}]
        set previous $device
    }
    return [expr {$width + [half_x [lindex $row 0 3]] + [half_x [lindex $row end 3]]}]
}

set x_left 0.0
set x $x_left
set k 0
set row_p_top 0
foreach {cluster row_p row_n} $clusters {
    incr k
    set n [expr {[info exists links_in($k)] ? [llength $links_in($k)] : 0}]
    set gap_x($k) $x
    set width [expr {$gap_margin + $n * $link_pitch + $tie_room}]
    # thin and thick oxide wells on different nets stay 1.8 um apart
    if {$cluster eq "shift_en"} { set width [expr {max($width, 3.4)}] }
    set x [expr {$x + $width}]
    set wp [row_width $row_p]
    set wn [row_width $row_n]
    set wc [expr {max($wp, $wn)}]
    set cluster_x($cluster) [list $x [expr {$x + $wc}]]
    foreach side {p n} row [list $row_p $row_n] w [list $wp $wn] {
        set xr [expr {$cluster eq "detector" ? $x : $x + ($wc - $w) / 2.0}]
        set row_left($cluster,$side) $xr
        set xc [expr {$xr + [half_x [lindex $row 0 3]]}]
        set previous ""
        foreach device $row {
            set xc [expr {$xc + [step $previous $device]}]
            lappend placed [list $side $cluster $xc {*}$device]
            set previous $device
            if {$side eq "p"} { set row_p_top [expr {max($row_p_top, 2 * [half_y [lindex $device 2]])}] }
        }
    }
    set x [expr {$x + $wc}]
}
incr k
set n [expr {[info exists links_in($k)] ? [llength $links_in($k)] : 0}]
set gap_x($k) $x
set x_right [expr {$x + $gap_margin + $n * $link_pitch + 0.6}]

# link columns
foreach g [array names links_in] {
    set s 0
    foreach net [lsort $links_in($g)] {
        set link_x($net) [expr {$gap_x($g) + $gap_margin + $s * $link_pitch}]
        incr s
    }
}

# ------------------------------------------------------------------
# channels
# ------------------------------------------------------------------

# P row: bottom ring edges at y = 0, S/D up to the top channel (metal4),
# gates down to the gate channel (metal3). N row: top ring edges at y_n,
# gates up to the gate channel, S/D down to the bottom channel (metal4).
proc add_point {group net x} { lappend ::points($group,$net) $x }

set y_gate_stub_p 0.52
foreach entry $placed {
    lassign $entry side cluster xc name model w l left gate right
    set s [sd_x $l]
    if {$side eq "p"} {
        add_point top $left [expr {$xc - $s}]
        add_point top $right [expr {$xc + $s}]
        add_point gate $gate $xc
    } else {
        add_point bottom $left [expr {$xc - $s}]
        add_point bottom $right [expr {$xc + $s}]
        add_point gate $gate $xc
    }
}

# ring ties at the left end of each row: thick-oxide PMOS to VDDIO, the
# thin-oxide PMOS well to VDD, every NMOS ring to VSS
foreach {cluster row_p row_n} $clusters {
    set tie_x($cluster,p) [expr {$row_left($cluster,p) + 0.15 - 0.6}]
    set tie_x($cluster,n) [expr {$row_left($cluster,n) + 0.15 - 0.6}]
    set net [expr {$cluster eq "inverters" ? "VDD" : "VDDIO"}]
    set tie_net($cluster,p) $net
    add_point top $net $tie_x($cluster,p)
    add_point bottom VSS $tie_x($cluster,n)
}

# pull-up chain: seven units stacked above the top channel, folded at
# alternate ends; gates on a Metal2 spine in the middle
set chain_x [expr {([lindex $cluster_x(shift_en) 0] + [lindex $cluster_x(detector) 1]) / 2.0}]
set chain_l 40
set chain_s [sd_x $chain_l]
add_point top VDDIO [expr {$chain_x - $chain_s - 1.5}]
add_point top det [expr {$chain_x + $chain_s + 1.5}]
add_point top VSS $chain_x

# MIM capacitors over the chain, bottom plates dropped to the top channel
array set cap_of {CP1 {2.6 xb shift_en} CP2 {2.6 rb shift_range} CD {3.7 det detector}}
foreach cap {CP1 CP2 CD} {
    lassign $cap_of($cap) size net cluster
    lassign $cluster_x($cluster) c1 c2
    set cap_x($cap) [expr {($c1 + $c2) / 2.0}]
    set plate_drop_x($cap) [expr {$cap_x($cap) - $size / 2.0 - 0.3}]
    add_point top $net $plate_drop_x($cap)
}

# links
foreach net [array names link_x] {
    foreach group {top gate bottom} {
        if {[info exists points($group,$net)]} { add_point $group $net $link_x($net) }
    }
}

# pins: core side on the left, outputs on the right
add_point top VDD $x_left
add_point gate EN $x_left
add_point gate RANGE $x_left
foreach net {EN_HV ENB_HV RNG_HV RNGB_HV} { add_point top $net $x_right }

# every net that reaches two channels needs a link
foreach net [lsort -unique [concat {*}[lmap key [array names points] {lindex [split $key ,] 1}]]] {
    set groups 0
    foreach group {top gate bottom} { if {[info exists points($group,$net)]} { incr groups } }
    if {$groups > 1 && ![info exists link_x($net)] && !($net eq "VDDIO")} {
        error "net $net reaches $groups channels and has no link"
    }
}

# tracks by the left-edge rule; straps (VDDIO on top, VSS at the bottom) apart
proc pack {group straps} {
    set spans {}
    foreach key [array names ::points $group,*] {
        set net [lindex [split $key ,] 1]
        if {$net in $straps} { continue }
        set xs $::points($key)
        lappend spans [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $net]
    }
    set ends {}
    foreach span [lsort -real -index 0 $spans] {
        lassign $span x1 x2 net
        set t 0
        while {$t < [llength $ends] && [lindex $ends $t] > $x1 - 0.9} { incr t }
        if {$t == [llength $ends]} { lappend ends $x2 } else { lset ends $t $x2 }
        set ::track($group,$net) $t
        set ::span($group,$net) [list $x1 $x2]
    }
    return [llength $ends]
}
set tracks_top    [pack top {VDDIO}]
set tracks_gate   [pack gate {}]
set tracks_bottom [pack bottom {VSS}]

# channel heights
set y_top0 [expr {$row_p_top + 0.62 + 0.6}]
set y_vddio [expr {$y_top0 + $tracks_top * $track_pitch + 0.6}]
set y_gate0 -1.2
set y_n [expr {$y_gate0 - ($tracks_gate - 1) * $track_pitch - 1.0}]
set row_n_height 0
foreach entry $placed {
    if {[lindex $entry 0] eq "n"} { set row_n_height [expr {max($row_n_height, 2 * [half_y [lindex $entry 5]])}] }
}
set y_bottom0 [expr {$y_n - $row_n_height - 0.6}]
set y_vss [expr {$y_bottom0 - $tracks_bottom * $track_pitch - 0.6}]

proc track_y {group net} {
    if {$group eq "top" && $net eq "VDDIO"} { return $::y_vddio }
    if {$group eq "bottom" && $net eq "VSS"} { return $::y_vss }
    set t $::track($group,$net)
    switch $group {
        top    { return [expr {$::y_top0 + $t * $::track_pitch}] }
        gate   { return [expr {$::y_gate0 - $t * $::track_pitch}] }
        bottom { return [expr {$::y_bottom0 - $t * $::track_pitch}] }
    }
}

# ------------------------------------------------------------------
# drawing helpers
# ------------------------------------------------------------------

# vertical runs, kept to find two nets that would touch
set runs {}
proc vrun {layer x y1 y2 half net} {
    set a [expr {min($y1, $y2)}]
    set b [expr {max($y1, $y2)}]
    rect $layer [expr {$x - $half}] $a [expr {$x + $half}] $b
    lappend ::runs [list $layer $x $a $b $half $net]
}

proc pad {type x y} { square $type $x $y 0.15 }

# Via2 under Via3 on a Metal3 tab long enough for the area rule
proc stack {x y} {
    pad via2 $x $y
    pad via3 $x $y
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
}

# a Via2 on a S/D strip, its Metal2 grown outward (side -1 or 1) for the
# area rule, since the gate contacts leave no room above or below
proc sd_via {x y side} {
    pad via2 $x $y
    set x2 [expr {$x + $side * 0.35}]
    rect m2 [expr {min($x, $x2) - 0.15 * ($side > 0)}] [expr {$y - 0.15}] [expr {max($x, $x2) + 0.15 * ($side < 0)}] [expr {$y + 0.15}]
}

# a S/D strip (metal2) to its Metal4 track, through Metal3
proc sd_drop {group net x y {side 0}} {
    set yt [track_y $group $net]
    if {$side == 0} { pad via2 $x $y } else { sd_via $x $y $side }
    vrun m3 $x $y $yt 0.13 $net
    pad via3 $x $yt
}

# a gate contact (metal2) to its Metal3 track
proc gate_drop {net x y yt} {
    vrun m2 $x $y $yt 0.1 $net
    pad via2 $x $yt
}

# A 0.3 um unit has one contact at each S/D end, whose Metal1 is under the
# area rule; it is grown inward along the channel, clear of the gate strips.
# The gate is reached through one Via1 at the middle of the strip on side dir.
proc narrow_contacts {xc yc l dir} {
    set s [sd_x $l]
    foreach side {-1 1} {
        set x1 [expr {$xc + $side * ($s - 0.15)}]
        set x2 [expr {$xc + $side * ($s - 0.4)}]
        rect m1 [expr {min($x1, $x2)}] [expr {$yc - 0.08}] [expr {max($x1, $x2)}] [expr {$yc + 0.08}]
    }
    set y1 [expr {$yc + $dir * 0.265}]
    set y2 [expr {$yc + $dir * 0.475}]
    rect m1 [expr {$xc - 0.3}] [expr {min($y1, $y2)}] [expr {$xc + 0.3}] [expr {max($y1, $y2)}]
    square via1 $xc [expr {$yc + $dir * [gate_y 0.3]}] 0.1
}

# ------------------------------------------------------------------
# rows
# ------------------------------------------------------------------

foreach entry $placed {
    lassign $entry side cluster xc name model w l left gate right
    set hy [half_y $w]
    set yc [expr {$side eq "p" ? $hy : $y_n - $hy}]
    place [unit_of $model $w $l] X$name $xc $yc
    set s [sd_x $l]
    set group [expr {$side eq "p" ? "top" : "bottom"}]
    sd_drop $group $left [expr {$xc - $s}] $yc -1
    sd_drop $group $right [expr {$xc + $s}] $yc 1

    set dir [expr {$side eq "p" ? -1 : 1}]
    set yg [expr {$yc + $dir * [gate_y $w]}]
    if {$w < 0.5} {
        narrow_contacts $xc $yc $l $dir
    } else {
        # the unused gate stub, grown for the Metal2 area rule
        set y1 [expr {$yc - $dir * ([gate_y $w] - 0.145)}]
        set y2 [expr {$yc - $dir * ([gate_y $w] + 0.45)}]
        rect m2 [expr {$xc - 0.13}] [expr {min($y1, $y2)}] [expr {$xc + 0.13}] [expr {max($y1, $y2)}]
    }
    gate_drop $gate $xc [expr {$yg - $dir * 0.15}] [track_y gate $gate]
}

# ring ties
foreach {cluster row_p row_n} $clusters {
    foreach side {p n} {
        set first [lindex [expr {$side eq "p" ? $row_p : $row_n}] 0]
        set hy [half_y [lindex $first 2]]
        set x $tie_x($cluster,$side)
        if {$side eq "p"} {
            set y $hy
            set net $tie_net($cluster,p)
            set group top
        } else {
            set y [expr {$y_n - $hy}]
            set net VSS
            set group bottom
        }
        rect m1 [expr {$x - 0.4}] [expr {$y - 0.3}] [expr {$x + 0.6}] [expr {$y + 0.3}]
        rect m2 [expr {$x - 0.4}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        pad via1 $x $y
        sd_drop $group $net $x $y
    }
}

# ------------------------------------------------------------------
# pull-up chain
# ------------------------------------------------------------------

set chain_unit [unit_of sg13_hv_pmos 0.3 $chain_l]
set chain_pitch 1.48
set y_chain [expr {$y_vddio + 0.8 + 1.6}]
set fold_x [expr {$chain_s + 1.0}]
for {set i 1} {$i <= 7} {incr i} {
    set y [expr {$y_chain + ($i - 1) * $chain_pitch}]
    place $chain_unit XMPU$i $chain_x $y
    set chain_y($i) $y
    narrow_contacts $chain_x $y $chain_l 1
}
vrun m2 $chain_x [expr {$chain_y(7) + 0.52}] [track_y top VSS] 0.1 VSS
stack $chain_x [track_y top VSS]

# folds: odd units run left to right, even ones back
for {set i 1} {$i < 7} {incr i} {
    set side [expr {$i % 2 ? 1 : -1}]
    set x1 [expr {$chain_x + $side * ($chain_s - 0.1)}]
    set x2 [expr {$chain_x + $side * ($fold_x + 0.1)}]
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set j [expr {$i + 1}]
    rect m2 $xa [expr {$chain_y($i) - 0.145}] $xb [expr {$chain_y($i) + 0.145}]
    rect m2 $xa [expr {$chain_y($j) - 0.145}] $xb [expr {$chain_y($j) + 0.145}]
    set xf [expr {$chain_x + $side * $fold_x}]
    rect m2 [expr {$xf - 0.1}] [expr {$chain_y($i) - 0.145}] [expr {$xf + 0.1}] [expr {$chain_y($j) + 0.145}]
}

# ends: VDDIO at the first unit's left, det at the last unit's right, each
# led out past the ring on Metal2
set x [expr {$chain_x - $chain_s - 1.5}]
rect m2 [expr {$x - 0.15}] [expr {$chain_y(1) - 0.145}] [expr {$chain_x - $chain_s + 0.1}] [expr {$chain_y(1) + 0.145}]
pad via2 $x $chain_y(1)
vrun m3 $x $chain_y(1) $y_vddio 0.13 VDDIO
pad via3 $x $y_vddio
set x [expr {$chain_x + $chain_s + 1.5}]
rect m2 [expr {$chain_x + $chain_s - 0.1}] [expr {$chain_y(7) - 0.145}] [expr {$x + 0.15}] [expr {$chain_y(7) + 0.145}]
pad via2 $x $chain_y(7)
vrun m3 $x $chain_y(7) [track_y top det] 0.13 det
pad via3 $x [track_y top det]

# chain ring to VDDIO, below the first unit, where no drop of the row runs
proc free_x {group x0} {
    set taken [concat {*}[lmap key [array names ::points $group,*] {set ::points($key)}]]
    foreach offset {1 -1 2 -2 3 -3 4 -4} {
        set x [expr {$x0 + $offset}]
        if {[llength [lmap t $taken {expr {abs($t - $x) < 0.8 ? $t : [continue]}}]] == 0} { return $x }
    }
    error "no free column near $x0"
}
set x [free_x top $chain_x]
set y [expr {$chain_y(1) - 0.74}]
rect m1 [expr {$x - 0.3}] [expr {$y - 0.9}] [expr {$x + 0.3}] $y
rect m2 [expr {$x - 0.15}] [expr {$y - 0.9}] [expr {$x + 0.15}] [expr {$y - 0.3}]
pad via1 $x [expr {$y - 0.6}]
pad via2 $x [expr {$y - 0.6}]
vrun m3 $x [expr {$y - 0.6}] $y_vddio 0.13 VDDIO
pad via3 $x $y_vddio

# ------------------------------------------------------------------
# MIM capacitors: top plates on VDDIO, bottom plates on their nets
# ------------------------------------------------------------------

set y_cap [expr {$chain_y(4)}]
foreach cap {CP1 CP2 CD} {
    lassign $cap_of($cap) size net
    place [unit_cell cap_cmim w $size l $size] X$cap $cap_x($cap) $y_cap
    set xc $cap_x($cap)
    set edge [expr {$size / 2.0 + 0.6}]

    # bottom plate down to its track
    set x $plate_drop_x($cap)
    set yt [track_y top $net]
    rect m5 [expr {$x - 0.3}] $yt [expr {$x + 0.3}] [expr {$y_cap - $edge + 0.5}]
    pad via4 $x $yt

    # top plate down to the VDDIO strap
    set x [expr {$xc + 0.5}]
    rect m6 [expr {$x - 1.3}] [expr {$y_vddio - 1.1}] [expr {$x + 1.3}] $y_cap
    rect via5 [expr {$x - 0.8}] [expr {$y_vddio - 0.6}] [expr {$x + 0.8}] [expr {$y_vddio + 0.6}]
    rect m5 [expr {$x - 1.0}] [expr {$y_vddio - 0.8}] [expr {$x + 1.0}] [expr {$y_vddio + 0.8}]
    rect via4 [expr {$x - 0.5}] [expr {$y_vddio - 0.25}] [expr {$x + 0.5}] [expr {$y_vddio + 0.25}]
}

# ------------------------------------------------------------------
# links between channels
# ------------------------------------------------------------------

foreach net [array names link_x] {
    set x $link_x($net)
    set ys {}
    foreach group {top gate bottom} {
        if {![info exists points($group,$net)]} { continue }
        set y [track_y $group $net]
        lappend ys $y
        if {$group eq "gate"} { pad via2 $x $y } else { stack $x $y }
    }
    vrun m2 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.1 $net
}

# ------------------------------------------------------------------
# tracks and straps
# ------------------------------------------------------------------

foreach key [array names track] {
    lassign [split $key ,] group net
    lassign $span($key) x1 x2
    set y [track_y $group $net]
    set layer [expr {$group eq "gate" ? "m3" : "m4"}]
    rect $layer [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
}
rect m4 $x_left [expr {$y_vddio - 0.8}] $x_right [expr {$y_vddio + 0.8}]
rect m4 $x_left [expr {$y_vss - 0.8}] $x_right [expr {$y_vss + 0.8}]

# ------------------------------------------------------------------
# checks: no two nets' vertical runs may meet
# ------------------------------------------------------------------

set clash 0
set n [llength $runs]
for {set i 0} {$i < $n} {incr i} {
    lassign [lindex $runs $i] la xa a1 a2 ha na
    for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
        lassign [lindex $runs $j] lb xb b1 b2 hb nb
        if {$la ne $lb} { continue }
        set dx [expr {abs($xa - $xb)}]
        # runs of one net may meet end to end at a track, or stand a rule apart
        if {$na eq $nb} {
            set overlap [expr {$a1 < $b2 + 0.2 && $b1 < $a2 + 0.2}]
            set near [expr {$dx > 0.29 && $dx < 0.52}]
        } else {
            set overlap [expr {$a1 < $b2 + 0.4 && $b1 < $a2 + 0.4}]
            set near [expr {$dx < $ha + $hb + 0.25}]
        }
        if {$overlap && $near} {
            puts "CLASH $la $na at $xa ($a1 $a2) and $nb at $xb ($b1 $b2)"
            incr clash
        }
    }
}
if {$clash} { puts "CLASH total $clash" }

# ------------------------------------------------------------------
# ports
# ------------------------------------------------------------------

foreach {net group layer} {VDD top m4 EN gate m3 RANGE gate m3} {
    set y [track_y $group $net]
    port_label $net $layer $x_left [expr {$y - 0.15}] [expr {$x_left + 0.3}] [expr {$y + 0.15}]
}
foreach net {EN_HV ENB_HV RNG_HV RNGB_HV} {
    set y [track_y top $net]
    port_label $net m4 [expr {$x_right - 0.3}] [expr {$y - 0.15}] $x_right [expr {$y + 0.15}]
}
port_label VDDIO m4 $x_left [expr {$y_vddio - 0.8}] [expr {$x_left + 1.0}] [expr {$y_vddio + 0.8}]
port_label VSS m4 $x_left [expr {$y_vss - 0.8}] [expr {$x_left + 1.0}] [expr {$y_vss + 0.8}]

puts "SIZE x $x_left $x_right y $y_vss [expr {$chain_y(7) + 1.51}]"
write_top iref_ctrl_ls
quit -noprompt
