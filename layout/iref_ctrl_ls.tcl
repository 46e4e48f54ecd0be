# ------------------------------------------------------------------
# iref_ctrl_ls.tcl  level shifters, VDD detector and output gates
# ------------------------------------------------------------------

source [file dirname [info script]]/common.tcl
new_top iref_ctrl_ls

# ------------------------------------------------------------------
# rows
# ------------------------------------------------------------------

# PMOS row above the gate channel, NMOS row below it, left to right.
# Device: name model w l left-net gate-net right-net ?options?
#   over NAME   stacked on NAME, one ring pitch up
#   nf 2        two fingers, the middle strip on right-net, both outer ones on left-net
#   gate_at DX  gate contact DX off the middle (stacked units, and so that
#               each latch pair is a mirror image)
# A number alone is a gap between rings (the 1.8 um between thin and thick
# oxide wells on different nets, for example).
set row_p {
    {MI1P sg13_lv_pmos 1 0.5 VDD EN enb_c}
    {MI2P sg13_lv_pmos 1 0.5 en_c enb_c VDD}
    {MI3P sg13_lv_pmos 1 0.5 VDD RANGE rngb_c}
    {MI4P sg13_lv_pmos 1 0.5 rng_c rngb_c VDD}
    2.8
    {MP1 sg13_hv_pmos 0.3 6 xb x VDDIO gate_at -1.5}
    {MP2 sg13_hv_pmos 0.3 6 VDDIO xb x gate_at 1.5}
    {MP3 sg13_hv_pmos 0.3 6 rb r VDDIO over MP1 gate_at 1.5}
    {MP4 sg13_hv_pmos 0.3 6 VDDIO rb r over MP2 gate_at -1.5}
    {MDIP sg13_hv_pmos 0.3 1 VDDIO det vok}
    {MD2P sg13_hv_pmos 1 0.4 detb vok VDDIO}
    {MO1P sg13_hv_pmos 2 0.4 VDDIO xb o1}
    {MO2P sg13_hv_pmos 2 0.4 o1 detb EN_HV}
    {MA1P sg13_hv_pmos 1 0.4 VDDIO x ENB_HV}
    {MA2P sg13_hv_pmos 1 0.4 ENB_HV vok VDDIO}
    {MB1P sg13_hv_pmos 2 0.4 VDDIO rb b1}
    {MB3P sg13_hv_pmos 2 0.4 b1 RNGB_HV RNG_HV}
    {MB4P sg13_hv_pmos 2 0.4 RNGB_HV RNG_HV b2}
    {MB2P sg13_hv_pmos 2 0.4 b2 r VDDIO}
}
set row_n {
    {MI1N sg13_lv_nmos 0.5 0.5 VSS EN enb_c}
    {MI2N sg13_lv_nmos 0.5 0.5 en_c enb_c VSS}
    {MI3N sg13_lv_nmos 0.5 0.5 VSS RANGE rngb_c}
    {MI4N sg13_lv_nmos 0.5 0.5 rng_c rngb_c VSS}
    1.0
    {MN1 sg13_hv_nmos 4 0.45 VSS en_c xb nf 2 gate_at -0.415}
    {MN2 sg13_hv_nmos 4 0.45 VSS enb_c x nf 2 gate_at 0.415}
    {MN3 sg13_hv_nmos 4 0.45 VSS rng_c rb nf 2 gate_at -0.415}
    {MN4 sg13_hv_nmos 4 0.45 VSS rngb_c r nf 2 gate_at 0.415}
    {MDIN sg13_hv_nmos 0.6 0.45 VSS det vok}
    {MD2N sg13_hv_nmos 0.5 0.45 detb vok VSS}
    {MD sg13_hv_nmos 0.3 3.5 det VDD VSS}
    {MO1N sg13_hv_nmos 0.5 0.45 VSS xb EN_HV}
    {MO2N sg13_hv_nmos 0.5 0.45 EN_HV detb VSS}
    {MA1N sg13_hv_nmos 1 0.45 ENB_HV x a1}
    {MA2N sg13_hv_nmos 1 0.45 a1 vok VSS}
    {MB1N sg13_hv_nmos 0.5 0.45 VSS rb RNG_HV}
    {MB3N sg13_hv_nmos 0.5 0.45 RNG_HV RNGB_HV VSS}
    {MB4N sg13_hv_nmos 0.5 0.45 VSS RNG_HV RNGB_HV}
    {MB2N sg13_hv_nmos 0.5 0.45 RNGB_HV r VSS}
}

# ------------------------------------------------------------------
# unit geometry
# ------------------------------------------------------------------

# the kit's units, centred: ring outer half sizes, S/D strip offset, gate
# contact offset, finger pitch
set finger 0.83
proc option_of {device key default} {
    set options [lrange $device 7 end]
    return [expr {[dict exists $options $key] ? [dict get $options $key] : $default}]
}
proc nf_of {device} { return [option_of $device nf 1] }
proc half_x {l nf} { return [expr {$nf == 1 ? $l / 2.0 + 0.85 : 1.49}] }
proc half_y {w} { return [expr {$w / 2.0 + 0.74}] }
proc sd_x   {l} { return [expr {$l / 2.0 + 0.19}] }
proc gate_y {w} { return [expr {$w / 2.0 + 0.22}] }

# Units 0.3 um wide get no Metal2 along the gate, which would crowd their S/D
# vias; their gate is reached through one Via1 on the strip.
proc unit_of {model w l nf} {
    set key $model/$w/$l/$nf
    if {![info exists ::units($key)]} {
        set params [list w $w l $l nf $nf guard 1]
        if {$w < 0.5} { lappend params viagate 0 }
        set ::units($key) [unit_cell $model {*}$params]
    }
    return $::units($key)
}

# ------------------------------------------------------------------
# placement
# ------------------------------------------------------------------

# Rings of like units coincide. Contact rows would not line up between
# unlike units, so those rings stand 0.45 um apart, close enough for the
# well and thick-oxide layers to merge, and are joined on Metal1.
set ring 0.3
set apart 0.45
set chain_pitch 1.48

proc place_row {row side} {
    set x 0
    set previous ""
    set gap ""
    foreach entry $row {
        if {[llength $entry] == 1} { set gap $entry; continue }
        lassign $entry name model w l
        set nf [nf_of $entry]
        set options [lrange $entry 7 end]
        if {[dict exists $options over]} {
            set base $::device([dict get $options over])
            set ::device($name) [list $side [lindex $base 1] 1 {*}$entry]
            continue
        }
        set hx [half_x $l $nf]
        if {$previous eq ""} {
            set x $hx
        } else {
            lassign $previous pw pl pnf phx
            set like [expr {$pw == $w && $pl == $l && $pnf == $nf && $gap eq ""}]
            set space [expr {$gap ne "" ? $gap : ($like ? -$::ring : $::apart)}]
            set x [expr {$x + $phx + $hx + $space}]
            if {!$like} { lappend ::bridges($side) [list [expr {$x - $hx - $space}] [expr {$x - $hx}] [expr {$gap ne ""}]] }
        }
        set ::device($name) [list $side $x 0 {*}$entry]
        lappend ::order($side) $name
        set previous [list $w $l $nf $hx]
        set gap ""
    }
    return [expr {$x + [lindex $previous 3]}]
}
proc field {name key} {
    set d $::device($name)
    switch $key {
        side {lindex $d 0}  x {lindex $d 1}  level {lindex $d 2}
        model {lindex $d 4} w {lindex $d 5}  l {lindex $d 6}
        left {lindex $d 7}  gate {lindex $d 8} right {lindex $d 9}
        nf {nf_of [lrange $d 3 end]}
    }
}
set x_margin 1.2
set width_p [place_row $row_p p]
set width_n [place_row $row_n n]
set x_left [expr {-$x_margin}]
set x_right [expr {max($width_p, $width_n) + $x_margin}]

# pull-up chain: seven units stacked above the top channel, folded at
# alternate ends, its gates on a Metal2 spine
set chain_l 40
set chain_s [sd_x $chain_l]
set chain_x [expr {$x_right - 0.6 - [half_x $chain_l 1] - 1.6}]

# ------------------------------------------------------------------
# points where each net meets a channel
# ------------------------------------------------------------------

# P row: bottom ring edges at y = 0, S/D up to the top channel (Metal4),
# gates down to the gate channel (Metal3). N row: top ring edges at y_n,
# gates up to the gate channel, S/D down to the bottom channel (Metal4).
# Each drop is kept with the side it comes from, to order the tracks.
proc add_point {group net x {from ""}} {
    lappend ::points($group,$net) $x
    if {$from ne ""} { lappend ::drops($group) [list $net $x $from] }
}

# S/D strips of a unit: {x net} pairs
proc strips {name} {
    set x [field $name x]
    set l [field $name l]
    if {[field $name nf] == 2} {
        return [list [expr {$x - $::finger}] [field $name left] $x [field $name right] \
            [expr {$x + $::finger}] [field $name left]]
    }
    set s [sd_x $l]
    # a lower unit under a stacked one leaves at its ring, outside the upper unit's strips
    if {[field $name side] eq "p" && [stacked_on $name]} { set s [expr {$l / 2.0 + 0.7}] }
    return [list [expr {$x - $s}] [field $name left] [expr {$x + $s}] [field $name right]]
}
proc stacked_on {name} {
    foreach other [array names ::device] {
        set options [lrange $::device($other) 10 end]
        if {[dict exists $options over] && [dict get $options over] eq $name} { return 1 }
    }
    return 0
}

proc gate_x {name} {
    return [expr {[field $name x] + [option_of [lrange $::device($name) 3 end] gate_at 0]}]
}

foreach name [array names device] {
    set side [field $name side]
    set from [expr {$side eq "p" ? "below" : "above"}]
    set group [expr {$side eq "p" ? "top" : "bottom"}]
    foreach {x net} [strips $name] { add_point $group $net $x $from }
    add_point gate [field $name gate] [gate_x $name] [expr {$side eq "p" ? "above" : "below"}]
}

# ring ties at the left end of each well or substrate ring
set tie(p,lv) [list -0.45 VDD top [lindex $order(p) 0]]
set tie(n,lv) [list -0.45 VSS bottom [lindex $order(n) 0]]
foreach side {p n} {
    foreach name $order($side) {
        if {[string match sg13_hv* [field $name model]]} {
            set x [expr {[field $name x] - [half_x [field $name l] [field $name nf]] + 0.15 - 0.6}]
            set tie($side,hv) [list $x [expr {$side eq "p" ? "VDDIO" : "VSS"}] \
                [expr {$side eq "p" ? "top" : "bottom"}] $name]
            break
        }
    }
}
foreach key [array names tie] {
    lassign $tie($key) x net group
    add_point $group $net $x [expr {$group eq "top" ? "below" : "above"}]
}

# chain ends and spine
add_point top VDDIO [expr {$chain_x - $chain_s - 1.5}] above
add_point top det [expr {$chain_x + $chain_s + 1.5}] above
add_point top VSS $chain_x

# MIM capacitors over the chain, bottom plates dropped to the top channel
# beside the strips they load
array set cap_of {CP1 {2.6 xb MP1 0} CP2 {2.6 rb MP2 0} CD {3.7 det MDIP 3.0}}
foreach cap {CP1 CP2 CD} {
    lassign $cap_of($cap) size net near offset
    set x [expr {[field $near x] + $offset}]
    set cap_x($cap) $x
    set plate_drop_x($cap) [expr {$x - $size / 2.0 - 0.3}]
    add_point top $net $plate_drop_x($cap)
}

# pins: core side on the left, outputs on the right
add_point top VDD $x_left
add_point gate EN $x_left
add_point gate RANGE $x_left
foreach net {EN_HV ENB_HV RNG_HV RNGB_HV} { add_point top $net $x_right }

# ------------------------------------------------------------------
# links between channels, on Metal5 over everything below
# ------------------------------------------------------------------

set nets [lsort -unique [lmap key [array names points] {lindex [split $key ,] 1}]]
set link_nets {}
foreach net $nets {
    set groups [llength [lmap group {top gate bottom} {expr {[info exists points($group,$net)] ? 1 : [continue]}}]]
    if {$groups > 1} { lappend link_nets $net }
}

# each link near the middle of its net, 0.8 um from any other link and
# clear of the plate drops
set taken [lmap cap {CP1 CP2 CD} {set plate_drop_x($cap)}]
set wanted {}
foreach net $link_nets {
    set xs [lsort -real [concat {*}[lmap group {top gate bottom} {expr {[info exists points($group,$net)] ? $points($group,$net) : [continue]}}]]]
    set middle [lindex $xs [expr {[llength $xs] / 2}]]
    lappend wanted [list $net [expr {min(max($middle, 0.5), $x_right - 1.0)}]]
}
foreach item [lsort -real -index 1 $wanted] {
    lassign $item net x
    set step 0
    while {1} {
        set candidate [expr {$x + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * 0.4}]
        set clear 1
        foreach t $taken { if {abs($t - $candidate) < 0.8} { set clear 0; break } }
        if {$clear && $candidate > $x_left + 0.5 && $candidate < $x_right - 0.5} { break }
        incr step
    }
    set link_x($net) $candidate
    lappend taken $candidate
    foreach group {top gate bottom} {
        if {[info exists points($group,$net)]} { add_point $group $net $candidate }
    }
}

# ------------------------------------------------------------------
# tracks
# ------------------------------------------------------------------

# Left-edge packing, top track first. A drop from above must end on a track
# above any other net's drop from below at the same column.
proc pack {group straps} {
    set spans {}
    foreach key [array names ::points $group,*] {
        set net [lindex [split $key ,] 1]
        if {$net in $straps} { continue }
        set xs $::points($key)
        dict set spans $net [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set above {}
    if {[info exists ::drops($group)]} {
        foreach a $::drops($group) {
            lassign $a na xa fa
            if {$fa ne "above" || $na in $straps} { continue }
            foreach b $::drops($group) {
                lassign $b nb xb fb
                if {$fb ne "below" || $nb eq $na || $nb in $straps} { continue }
                if {abs($xa - $xb) < 0.75} { dict lappend above $nb $na }
            }
        }
    }
    set left [dict keys $spans]
    set t 0
    while {[llength $left]} {
        set ready {}
        foreach net $left {
            set blocked 0
            if {[dict exists $above $net]} {
                foreach upper [dict get $above $net] { if {$upper in $left} { set blocked 1 } }
            }
            if {!$blocked} { lappend ready [list $net {*}[dict get $spans $net]] }
        }
        if {![llength $ready]} { error "$group: the drops of [join $left {, }] cross each other" }
        set end -1e9
        foreach item [lsort -real -index 1 $ready] {
            lassign $item net x1 x2
            if {$x1 < $end + 0.9} { continue }
            set ::track($group,$net) $t
            set ::span($group,$net) [list $x1 $x2]
            set end $x2
            set left [lsearch -all -inline -not -exact $left $net]
        }
        incr t
    }
    return $t
}
set tracks_top    [pack top {VDDIO}]
set tracks_gate   [pack gate {}]
set tracks_bottom [pack bottom {VSS}]

set track_pitch 0.7
set row_p_top 0
set row_n_height 0
foreach name [array names device] {
    set height [expr {2 * [half_y [field $name w]] + [field $name level] * $chain_pitch}]
    if {[field $name side] eq "p"} {
        set row_p_top [expr {max($row_p_top, $height)}]
    } else {
        set row_n_height [expr {max($row_n_height, $height)}]
    }
}

set y_top0   [expr {$row_p_top + 0.62 + 0.6}]
set y_vddio  [expr {$y_top0 + $tracks_top * $track_pitch + 0.6}]
set y_gate0  -1.2
set y_n      [expr {$y_gate0 - ($tracks_gate - 1) * $track_pitch - 1.0}]
set y_bottom0 [expr {$y_n - $row_n_height - 0.6}]
set y_vss    [expr {$y_bottom0 - $tracks_bottom * $track_pitch - 0.6}]

# top tracks are counted from the top down, toward the P row
proc track_y {group net} {
    if {$group eq "top" && $net eq "VDDIO"} { return $::y_vddio }
    if {$group eq "bottom" && $net eq "VSS"} { return $::y_vss }
    set t $::track($group,$net)
    switch $group {
        top    { return [expr {$::y_top0 + ($::tracks_top - 1 - $t) * $::track_pitch}] }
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

# Via2 under Via3, or Via3 under Via4, on a tab long enough for the area rule
proc stack {x y {upper 0}} {
    if {$upper} {
        pad via3 $x $y
        pad via4 $x $y
        rect m4 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    } else {
        pad via2 $x $y
        pad via3 $x $y
        rect m3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    }
}

# a S/D strip (Metal2) to its Metal4 track through Metal3; the Via2's Metal2
# grows outward (side -1 or 1) for the area rule, since the gate contacts
# leave no room above or below
proc sd_drop {group net x y {side 0}} {
    set yt [track_y $group $net]
    pad via2 $x $y
    if {$side != 0} {
        set x2 [expr {$x + $side * 0.35}]
        rect m2 [expr {min($x, $x2) - 0.15 * ($side > 0)}] [expr {$y - 0.15}] \
            [expr {max($x, $x2) + 0.15 * ($side < 0)}] [expr {$y + 0.15}]
    }
    vrun m3 $x $y $yt 0.13 $net
    pad via3 $x $yt
}

# a 0.3 um unit has one contact at each S/D end, whose Metal1 is under the
# area rule; it grows inward along the channel, clear of the gate strips
proc narrow_contacts {xc yc l dir xg} {
    set s [sd_x $l]
    foreach side {-1 1} {
        set x1 [expr {$xc + $side * ($s - 0.15)}]
        set x2 [expr {$xc + $side * ($s - 0.4)}]
        rect m1 [expr {min($x1, $x2)}] [expr {$yc - 0.08}] [expr {max($x1, $x2)}] [expr {$yc + 0.08}]
    }
    set y1 [expr {$yc + $dir * 0.265}]
    set y2 [expr {$yc + $dir * 0.475}]
    rect m1 [expr {$xg - 0.3}] [expr {min($y1, $y2)}] [expr {$xg + 0.3}] [expr {max($y1, $y2)}]
    square via1 $xg [expr {$yc + $dir * [gate_y 0.3]}] 0.1
}

# ------------------------------------------------------------------
# devices and their drops
# ------------------------------------------------------------------

foreach name [array names device] {
    set side [field $name side]
    set w [field $name w]
    set l [field $name l]
    set nf [field $name nf]
    set xc [field $name x]
    set hy [half_y $w]
    set yc [expr {$side eq "p" ? $hy + [field $name level] * $chain_pitch : $y_n - $hy}]
    place [unit_of [field $name model] $w $l $nf] X$name $xc $yc
    set group [expr {$side eq "p" ? "top" : "bottom"}]

    # S/D
    set s [sd_x $l]
    foreach {x net} [strips $name] {
        set outward [expr {$x < $xc ? -1 : 1}]
        if {$nf == 2} { set outward 0 }
        if {abs(abs($x - $xc) - $s) > 0.01 && $nf == 1} {
            # a lower stacked unit: its strip is led out to its ring on Metal2
            set xs [expr {$xc + $outward * $s}]
            rect m2 [expr {min($xs, $x) - 0.15}] [expr {$yc - 0.15}] [expr {max($xs, $x) + 0.15}] [expr {$yc + 0.15}]
            set outward 0
        }
        sd_drop $group $net $x $yc $outward
    }

    # gate: a Via1 on the strip facing the gate channel, Metal2 down or up
    set dir [expr {$side eq "p" ? -1 : 1}]
    set yg [expr {$yc + $dir * [gate_y $w]}]
    set xg [gate_x $name]
    if {$w < 0.5} {
        narrow_contacts $xc $yc $l $dir $xg
    } else {
        # the unused gate stubs, grown for the Metal2 area rule
        set fingers [expr {$nf == 2 ? [list [expr {$xc - 0.415}] [expr {$xc + 0.415}]] : [list $xc]}]
        foreach xf $fingers {
            set y1 [expr {$yc - $dir * ([gate_y $w] - 0.145)}]
            set y2 [expr {$yc - $dir * ([gate_y $w] + 0.45)}]
            rect m2 [expr {$xf - 0.13}] [expr {min($y1, $y2)}] [expr {$xf + 0.13}] [expr {max($y1, $y2)}]
        }
        if {$nf == 2} {
            # both fingers' gates joined on Metal1 on the channel side
            set y1 [expr {$yg - 0.105}]
            rect m1 [expr {$xc - 0.63}] $y1 [expr {$xc + 0.63}] [expr {$y1 + 0.21}]
            # the other stub of the channel side, for the area rule
            set xf [expr {2 * $xc - $xg}]
            set y2 [expr {$yg + $dir * 0.5}]
            rect m2 [expr {$xf - 0.13}] [expr {min($yg, $y2) - 0.145}] [expr {$xf + 0.13}] [expr {max($yg, $y2) + 0.145}]
        }
    }
    vrun m2 $xg [expr {$yg - $dir * 0.15}] [track_y gate [field $name gate]] 0.1 [field $name gate]
    lappend gate_pads([field $name gate]) $xg
}

# one Via2 where the drops of a pair land close together; the Metal2 between
# them is filled by the checks below
foreach net [array names gate_pads] {
    set last -1e9
    foreach x [lsort -real $gate_pads($net)] {
        if {$x - $last < 0.6} { continue }
        pad via2 $x [track_y gate $net]
        set last $x
    }
}

# rings of unlike neighbours joined on Metal1 along their aligned edge
foreach side {p n} {
    if {![info exists bridges($side)]} { continue }
    set y [expr {$side eq "p" ? 0.15 : $y_n - 0.15}]
    foreach bridge $bridges($side) {
        lassign $bridge x1 x2 wells
        # thin and thick oxide PMOS wells are on different nets
        if {$wells && $side eq "p"} { continue }
        rect m1 [expr {$x1 - 0.15}] [expr {$y - 0.08}] [expr {$x2 + 0.15}] [expr {$y + 0.08}]
    }
}

# ring ties
foreach key [array names tie] {
    lassign $tie($key) x net group first
    set hy [half_y [field $first w]]
    set y [expr {$group eq "top" ? $hy : $y_n - $hy}]
    rect m1 [expr {$x - 0.4}] [expr {$y - 0.3}] [expr {$x + 0.6}] [expr {$y + 0.3}]
    rect m2 [expr {$x - 0.4}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    pad via1 $x $y
    sd_drop $group $net $x $y
}

# ------------------------------------------------------------------
# pull-up chain
# ------------------------------------------------------------------

set chain_unit [unit_of sg13_hv_pmos 0.3 $chain_l 1]
set y_chain [expr {$y_vddio + 0.8 + 1.6}]
set fold_x [expr {$chain_s + 1.0}]
for {set i 1} {$i <= 7} {incr i} {
    set y [expr {$y_chain + ($i - 1) * $chain_pitch}]
    place $chain_unit XMPU$i $chain_x $y
    set chain_y($i) $y
    narrow_contacts $chain_x $y $chain_l 1 $chain_x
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

# ends, each led out past the ring on Metal2: VDDIO at the first unit's
# left, det at the last unit's right
foreach {i side net} {1 -1 VDDIO 7 1 det} {
    set x [expr {$chain_x + $side * ($chain_s + 1.5)}]
    set xs [expr {$chain_x + $side * ($chain_s - 0.1)}]
    rect m2 [expr {min($x, $xs) - 0.15}] [expr {$chain_y($i) - 0.145}] [expr {max($x, $xs) + 0.15}] [expr {$chain_y($i) + 0.145}]
    pad via2 $x $chain_y($i)
    vrun m3 $x $chain_y($i) [track_y top $net] 0.13 $net
    pad via3 $x [track_y top $net]
}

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

set y_cap $chain_y(4)
foreach cap {CP1 CP2 CD} {
    lassign $cap_of($cap) size net
    place [unit_cell cap_cmim w $size l $size] X$cap $cap_x($cap) $y_cap
    set edge [expr {$size / 2.0 + 0.6}]

    # bottom plate down to its track
    set x $plate_drop_x($cap)
    set yt [track_y top $net]
    vrun m5 $x $yt [expr {$y_cap - $edge + 0.5}] 0.3 $net
    pad via4 $x $yt

    # top plate down to the VDDIO strap
    set x [expr {$cap_x($cap) + 0.5}]
    rect m6 [expr {$x - 1.3}] [expr {$y_vddio - 1.1}] [expr {$x + 1.3}] $y_cap
    rect via5 [expr {$x - 0.8}] [expr {$y_vddio - 0.6}] [expr {$x + 0.8}] [expr {$y_vddio + 0.6}]
    rect m5 [expr {$x - 1.0}] [expr {$y_vddio - 0.8}] [expr {$x + 1.0}] [expr {$y_vddio + 0.8}]
    rect via4 [expr {$x - 0.5}] [expr {$y_vddio - 0.25}] [expr {$x + 0.5}] [expr {$y_vddio + 0.25}]
    lappend runs [list m5 $x [expr {$y_vddio - 0.8}] [expr {$y_vddio + 0.8}] 1.0 VDDIO]
}

# ------------------------------------------------------------------
# links
# ------------------------------------------------------------------

foreach net [array names link_x] {
    set x $link_x($net)
    set ys {}
    foreach group {top gate bottom} {
        if {![info exists points($group,$net)]} { continue }
        set y [track_y $group $net]
        lappend ys $y
        if {$group eq "gate"} { stack $x $y 1 } else { pad via4 $x $y }
    }
    vrun m5 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.15 $net
}

# ------------------------------------------------------------------
# tracks and straps
# ------------------------------------------------------------------

foreach key [array names track] {
    lassign [split $key ,] group net
    lassign $span($key) x1 x2
    # at least the length of the area rule
    set middle [expr {($x1 + $x2) / 2.0}]
    set x1 [expr {min($x1, $middle - 0.3)}]
    set x2 [expr {max($x2, $middle + 0.3)}]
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
        # runs of one net that come close are filled between, as where the
        # gate drops of a pair meet on their track
        if {$na eq $nb} {
            if {$dx > 0.01 && $dx < 0.6 && $a1 < $b2 + 0.2 && $b1 < $a2 + 0.2} {
                set y1 [expr {max($a1, $b1) - 0.15}]
                set y2 [expr {max(min($a2, $b2), max($a1, $b1)) + 0.15}]
                rect $la [expr {min($xa - $ha, $xb - $hb)}] $y1 [expr {max($xa + $ha, $xb + $hb)}] $y2
            }
            continue
        }
        set overlap [expr {$a1 < $b2 + 0.4 && $b1 < $a2 + 0.4}]
        set near [expr {$dx < $ha + $hb + 0.22}]
        if {$overlap && $near} {
            puts "CLASH $la $na at $xa ($a1 $a2) and $nb at $xb ($b1 $b2)"
            incr clash
        }
    }
}
if {$clash} { error "$clash vertical runs clash" }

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
foreach {net y} [list VDDIO $y_vddio VSS $y_vss] {
    port_label $net m4 $x_left [expr {$y - 0.8}] [expr {$x_left + 1.0}] [expr {$y + 0.8}]
}

puts "SIZE x $x_left $x_right y $y_vss [expr {$chain_y(7) + 1.51}]"
write_top iref_ctrl_ls
quit -noprompt
