# ------------------------------------------------------------------
# iref_out_mirror.tcl  output mirror array, filter, bypass logic and caps
# ------------------------------------------------------------------

source [file dirname [info script]]/common.tcl
new_top iref_out_mirror

proc vrun {type x y1 y2 {half 0.15}} {
    rect $type [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc hrun {type y x1 x2 {half 0.15}} {
    rect $type [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

# Via2 and Via3 stacked, with their Metal3
proc stack23 {x y} {
    square via2 $x $y 0.2
    square via3 $x $y 0.2
}

# ------------------------------------------------------------------
# mirror array: two rows, cascodes facing a shared bus band
# ------------------------------------------------------------------

# Row A lies above the band (side 1), row B below it (side -1). Row B holds
# row A turned through the centre, so that every unit of A at offset o has a
# partner of its own output at -o in B. The reference and the four base units
# are drawn as two halves, one in each row, with their sources joined, so the
# centroid of every output in either range is the array's centre. Every
# bottom device is drawn as 5.75 um halves, a whole unit's two stacked in
# its column, because the model's narrow-width effect sets a half apart from
# a whole device by about 1.6%.
set pitch 7.0
set y_casc 10.2
set y_out  [expr {$y_casc + 16.075}]
set y_in   [expr {$y_out - 7.4}]
set last 7
proc x_col {offset} { return [expr {$offset * $::pitch}] }

# row A: offset -> D (dummy), R (reference half), {out b} (base half), {out r} (range unit)
array set row_a {
    -7 D  -6 {1 r} -5 {3 r} -4 {2 r} -3 {0 r} -2 {2 b} -1 {0 b}
     0 R
     1 {1 b} 2 {3 b} 3 {1 r} 4 {3 r} 5 {2 r} 6 {0 r}  7 D
}
proc unit_role {side offset} {
    if {$side > 0} { return $::row_a($offset) }
    return $::row_a([expr {-$offset}])
}

set bottom_half  [unit_cell sg13_hv_nmos w 5.75 l 4.2 nf 1 guard 1]
set cascode      [unit_cell sg13_hv_nmos w 8 l 2 nf 2 guard 1]
set cascode_half [unit_cell sg13_hv_nmos w 4 l 2 nf 2 guard 1]

# band buses on Metal4, top to bottom
set k 0
foreach net {ncr NCAS IOUT0 IOUT1 IOUT2 IOUT3 IREF VSS} {
    set band_y($net) [expr {3.5 - $k}]
    incr k
}
set y_jog -4.2

# outer lines on Metal3, outwards from each row's bottom gates
array set outer {NGF 30.9 VSSO 31.9 NG 32.9}

for {set offset -$last} {$offset <= $last} {incr offset} {
    foreach side {1 -1} {
        set x [x_col $offset]
        set role [unit_role $side $offset]
        set row [expr {$side > 0 ? "A" : "B"}]
        set w_b 5.75
        set y_b [expr {$side * $y_out}]
        if {$role eq "R" || [lindex $role 1] eq "b"} {
            set w_c 4.0
            set y_c [expr {$side * ($y_casc - 2.0)}]
            set cell_c $cascode_half
            set halves [list $y_b]
        } else {
            set w_c 8.0
            set y_c [expr {$side * $y_casc}]
            set cell_c $cascode
            set halves [list $y_b [expr {$side * $y_in}]]
        }
        switch -glob -- $role {
            D       { set tag D$row$offset }
            R       { set tag R$row }
            default { set tag [join $role ""]$row$offset }
        }
        set h 0
        foreach y_h $halves {
            place $bottom_half XMN$tag$h $x $y_h
            incr h
        }
        place $cell_c XMK$tag $x $y_c

        # dummies: every terminal on the ring, tied to the band's VSS and the outer VSS line
        if {$role eq "D"} {
            foreach y_h $halves {
                rect m1 [expr {$x - 2.8}] [expr {$y_h - 3.4}] [expr {$x + 2.8}] [expr {$y_h + 3.4}]
            }
            rect m1 [expr {$x - 2.85}] [expr {$y_c - 4.55}] [expr {$x + 2.85}] [expr {$y_c + 4.55}]
            set y_v [expr {$y_c + $side * 1.5}]
            square via1 [expr {$x + 1.19}] $y_v 0.2
            square via2 [expr {$x + 1.19}] $y_v 0.2
            vrun m3 [expr {$x + 1.19}] $y_v $band_y(VSS)
            square via3 [expr {$x + 1.19}] $band_y(VSS) 0.2
            set y_o [expr {$side * ($y_out + 1.5)}]
            square via1 $x $y_o 0.2
            vrun m2 $x $y_o [expr {$side * $outer(VSSO)}] 0.2
            square via2 $x [expr {$side * $outer(VSSO)}] 0.2
            continue
        }
        if {$role eq "R"} {
            set gate_b NG
            set gate_c NCAS
            set drain IREF
        } else {
            lassign $role out kind
            set gate_b NGF
            set gate_c [expr {$kind eq "b" ? "NCAS" : "ncr"}]
            set drain IOUT$out
        }

        # bottom halves: sources to the ring, gates joined and out to their line
        foreach y_h $halves {
            rect m1 [expr {$x + 2.2}] [expr {$y_h - $w_b / 2.0 + 0.1}] [expr {$x + 2.85}] [expr {$y_h + $w_b / 2.0 - 0.1}]
        }
        set y_gate [expr {$y_b + $side * ($w_b / 2.0 + 0.22)}]
        set y_line [expr {$side * $outer($gate_b)}]
        vrun m2 $x $y_gate $y_line 0.1
        square via2 $x $y_line 0.2
        if {[llength $halves] == 2} {
            vrun m2 $x [expr {$y_b - $side * ($w_b / 2.0 + 0.22)}] [expr {$side * ($y_in + $w_b / 2.0 + 0.22)}] 0.1
        }

        # bottom drains to the cascode's source
        set y_s [expr {$y_c + $side * ($w_c / 2.0 - 1.0)}]
        set x_d [expr {$x - 2.29}]
        foreach y_h $halves { square via2 $x_d $y_h 0.2 }
        vrun m3 $x_d $y_b $y_s
        hrun m3 $y_s $x_d $x
        square via2 $x $y_s 0.2

        # cascode drains joined on Metal4, one drop to the output bus; the
        # two rows drop on opposite strips, so their drops never meet
        set y_dj [expr {$y_c - $side * ($w_c / 2.0 - 1.6)}]
        foreach dx {-2.38 2.38} { stack23 [expr {$x + $dx}] $y_dj }
        hrun m4 $y_dj [expr {$x - 2.38}] [expr {$x + 2.38}] 0.2
        set x_dd [expr {$x - $side * 2.38}]
        vrun m3 $x_dd $y_dj $band_y($drain)
        square via3 $x_dd $band_y($drain) 0.2

        # cascode gates joined beyond the band-side bars
        set y_bar [expr {$y_c - $side * ($w_c / 2.0 + 0.12)}]
        set y_j [expr {$y_c - $side * ($w_c / 2.0 + 1.7)}]
        foreach dx {-1.19 1.19} {
            vrun m2 [expr {$x + $dx}] $y_bar [expr {$y_j - $side * 0.1}] 0.1
        }
        hrun m2 $y_j [expr {$x - 1.29}] [expr {$x + 1.29}] 0.2
        set x_g [expr {$x + $side * 0.7}]
        square via2 $x_g $y_j 0.2
        vrun m3 $x_g $y_j $band_y($gate_c)
        square via3 $x_g $band_y($gate_c) 0.2
    }
}

# tie diffusion between columns, and inside each column between its devices
set y_row_in  [expr {$y_casc - 4.74}]
set y_row_out [expr {$y_out + 3.615}]
for {set offset -$last} {$offset <= $last} {incr offset} {
    set x [x_col $offset]
    foreach side {1 -1} {
        set role [unit_role $side $offset]
        if {$role eq "R" || [lindex $role 1] eq "b"} {
            set y1 [expr {$y_casc - 2.0 + 2.74}]
            set y2 [expr {$y_out - 3.615}]
        } else {
            set y1 [expr {$y_casc + 4.74}]
            set y2 [expr {$y_in - 3.615}]
            rect hvpsubdiff [expr {$x - 2.95}] [expr {$side * ($y_in + 3.615)}] [expr {$x + 2.95}] [expr {$side * ($y_out - 3.615)}]
        }
        rect hvpsubdiff [expr {$x - 2.8}] [expr {$side * $y1}] [expr {$x + 2.8}] [expr {$side * $y2}]
        if {$offset < $last} {
            rect hvpsubdiff [expr {$x + 2.8}] [expr {$side * $y_row_in}] [expr {$x + $pitch - 2.8}] [expr {$side * $y_row_out}]
        }
    }
}

# Halves' sources joined across the band. The reference's halves share a
# column. Elsewhere A's source runs down its own column to below the band,
# jogs on Metal4 to the column boundary and falls on Metal3 to a Metal4 run
# over row B that meets B's link.
set level 0
foreach offset {0 -1 1 -2 2} {
    set x_a [x_col $offset]
    set x_b [x_col [expr {-$offset}]]
    set y_sa [expr {$y_casc - 1.0}]
    if {$offset == 0} {
        vrun m3 $x_a $y_sa [expr {-$y_sa}]
        continue
    }
    set x_fall [expr {$x_a + ($offset < 0 ? 1 : -1) * $pitch / 2.0}]
    set y_run [expr {-($y_casc + 6.5 + 1.5 * $level)}]
    incr level
    vrun m3 $x_a $y_sa $y_jog
    square via3 $x_a $y_jog 0.2
    hrun m4 $y_jog $x_a $x_fall 0.2
    square via3 $x_fall $y_jog 0.2
    vrun m3 $x_fall $y_jog $y_run
    square via3 $x_fall $y_run 0.2
    hrun m4 $y_run $x_fall [expr {$x_b - 2.29}] 0.2
    square via3 [expr {$x_b - 2.29}] $y_run 0.2
}

# ------------------------------------------------------------------
# array edges
# ------------------------------------------------------------------

# Left: NGF, VSS and NG join the two rows' outer lines, VSS between the
# filter nets. Right: the band's bias lines leave on Metal3 columns.
set x_array [expr {[x_col $last] + 3.5}]
array set x_left {NGF -54.8 VSSO -55.8 NG -56.8 IREF -57.8}
set x_edge_left -58.5
set x_first_gate [expr {[x_col [expr {1 - $last}]] - 0.5}]
set x_last_gate  [expr {[x_col [expr {$last - 1}]] + 0.5}]

foreach side {1 -1} {
    foreach net {NGF VSSO NG} {
        set y [expr {$side * $outer($net)}]
        hrun m3 $y $x_left($net) [expr {$x_array - 0.5}] 0.25
    }
}
foreach net {NGF VSSO NG} {
    vrun m3 $x_left($net) [expr {-$outer($net)}] $outer($net) 0.25
}

foreach net {IOUT0 IOUT1 IOUT2 IOUT3} {
    hrun m4 $band_y($net) $x_edge_left [expr {$x_last_gate + 2.5}] 0.25
}
hrun m4 $band_y(VSS) $x_edge_left $x_array 0.25

# right-hand columns, from the array band or the tiers above and below
array set x_right {ncr 59.0 NCAS 60.0 ICAS 61.0 VSSI 62.0 ncs 63.0 VSSR 64.0 bp 65.0 VSSE 66.0 ENB 67.0}
set x_edge_right 68.0
foreach net {ncr NCAS} {
    hrun m4 $band_y($net) [expr {$x_first_gate - 1.0}] $x_right($net) 0.25
    square via3 $x_right($net) $band_y($net) 0.2
}
# IREF leaves on the left, where its switches are
hrun m4 $band_y(IREF) $x_left(IREF) 3.0 0.25
square via3 $x_left(IREF) $band_y(IREF) 0.2
hrun m4 $band_y(VSS) $x_array $x_right(VSSR) 0.25
square via3 $x_right(VSSR) $band_y(VSS) 0.2

# ------------------------------------------------------------------
# filter tier: rppd strings, RCR, the NGF gate capacitors
# ------------------------------------------------------------------

set seg_l   50.0
set seg_p   0.98
set half_l  [expr {$seg_l / 2.0}]
set head_lo [expr {$half_l + 0.095}]
set head_hi [expr {$half_l + 0.385}]
set y_tier  35.0
set y_r     [expr {$y_tier + 29.4}]

# bank: model, ring's inner left edge, strings {name count start end}. Every
# string's ends face the array.
proc bank {model x1 strings} {
    set count 2
    foreach {name n a b} $strings { incr count $n }
    set width [expr {($count - 1) * $::seg_p}]
    set x0 [expr {$x1 + 1.6}]
    set cell [unit_cell $model w 0.5 l $::seg_l nx $count bar 0 guard 0 vias 0]
    place $cell X$model [expr {$x0 + $width / 2.0}] $::y_r
    set ends {}
    set i 1
    set previous {}
    foreach {name n a b} $strings {
        set first $i
        set final [expr {$i + $n - 1}]
        for {set j $first} {$j < $final} {incr j} {
            set side [expr {($j - $first) % 2 == 0 ? 1 : -1}]
            res_link $::y_r [expr {$x0 + $j * $::seg_p}] [expr {$x0 + ($j + 1) * $::seg_p}] $side
        }
        if {$previous ne "" && [lindex $previous 1] eq $a} {
            res_link $::y_r [lindex $previous 0] [expr {$x0 + $first * $::seg_p}] -1
        } else {
            lappend ends $a [expr {$x0 + $first * $::seg_p}]
        }
        lappend ends $b [expr {$x0 + $final * $::seg_p}]
        set previous [list [expr {$x0 + $final * $::seg_p}] $b]
        set i [expr {$final + 1}]
    }
    set x2 [expr {$x0 + $width + 1.6}]
    ptap_ring $x1 [expr {$::y_r - 27.9}] $x2 [expr {$::y_r + 27.9}]
    foreach j [list 0 [expr {$count - 1}]] {
        res_stub $::y_r [expr {$x0 + $j * $::seg_p}] 1 [expr {$::y_r + 28.4}]
        res_stub $::y_r [expr {$x0 + $j * $::seg_p}] -1 [expr {$::y_r - 28.4}]
    }
    return [list $ends $x2]
}

# string end: Metal1 stub, Via1 inside the ring, Metal2 down to y_to
proc string_end {x y_to} {
    set y_via [expr {$::y_r - 26.2}]
    res_stub $::y_r $x -1 [expr {$y_via - 0.2}]
    square via1 $x $y_via 0.2
    vrun m2 $x $y_via $y_to 0.1
}

# RN2 from NGF at the left, RN1 to NG at the right, so that NGF leaves on
# the far side from the bypass logic
lassign [bank rppd -57.5 {RN2 20 NGF ngm RN1 20 ngm NG}] ends_rppd x_rppd_end
lassign [bank rhigh [expr {$x_rppd_end + 3.0}] {RCR 20 ncs ncr}] ends_rhigh x_rhigh_end
set x_ngm [lindex $ends_rppd [expr {[lsearch -exact $ends_rppd ngm] + 1}]]

foreach {net x} $ends_rppd {
    if {$net eq "ngm"} { continue }
    string_end $x $outer($net)
    square via2 $x $outer($net) 0.2
}

# ngm lands on a Metal4 pad under the plate's tab
set y_ngm 34.0
string_end $x_ngm $y_ngm
stack23 $x_ngm $y_ngm
rect m4 [expr {$x_ngm - 0.6}] [expr {$y_ngm - 0.3}] [expr {$x_ngm + 0.6}] [expr {$y_ngm + 0.3}]

# RCR's ends run on Metal3 above the array to their columns
# RCR's two ends run side by side, with a VSS line between them
array set y_rcr {ncr 33.6 ncs 35.0}
set y_rcr_shield 34.3
foreach {net x} $ends_rhigh {
    string_end $x $y_rcr($net)
    square via2 $x $y_rcr($net) 0.2
    hrun m3 $y_rcr($net) $x $x_right($net)
}
vrun m3 $x_right(ncr) $band_y(ncr) $y_rcr(ncr)
set x_shield [lindex $ends_rhigh 3]
hrun m3 $y_rcr_shield [expr {$x_shield - 0.6}] [expr {$x_right(ncr) - 0.5}]
square via2 [expr {$x_shield - 0.6}] $y_rcr_shield 0.2
vrun m2 [expr {$x_shield - 0.6}] $y_rcr_shield $outer(VSSO) 0.1
square via2 [expr {$x_shield - 0.6}] $outer(VSSO) 0.2

# VSS of both rings, up from the outer VSS line between the banks
set x_ring_tie [expr {$x_rppd_end + 1.5}]
rect m1 [expr {$x_rppd_end + 0.3}] [expr {$y_r - 28.6}] [expr {$x_rppd_end + 2.7}] [expr {$y_r - 28.2}]
square via1 $x_ring_tie [expr {$y_r - 28.4}] 0.2
vrun m2 $x_ring_tie [expr {$y_r - 28.4}] $outer(VSSO) 0.1
square via2 $x_ring_tie $outer(VSSO) 0.2

# NGF gate capacitors, 2 x 2 beside RCR, rings shared through tie diffusion,
# their gates on a Metal3 frame fed from the array's NGF line
set gate_cap [unit_cell sg13_hv_nmos w 20 l 20 nf 1 guard 1]
set cap_pitch 22.4
set x_mcf0 [expr {$x_rhigh_end + 3.0 + 11.1}]
set y_mcf0 [expr {$y_r + 27.9 + 1.0 - 11.1 - $cap_pitch}]
set k 1
foreach j {0 1} {
    foreach i {0 1} {
        set x [expr {$x_mcf0 + $i * $cap_pitch}]
        set y [expr {$y_mcf0 + $j * $cap_pitch}]
        place $gate_cap XMCF$k $x $y
        incr k
        foreach side {-1 1} {
            rect m1 [expr {$x + $side * 10.04}] [expr {$y - 9.9}] [expr {$x + $side * 10.75}] [expr {$y + 9.9}]
        }
        foreach side {-1 1} {
            set y_g [expr {$y + $side * 10.22}]
            foreach dx {-6 0 6} { square via2 [expr {$x + $dx}] $y_g 0.2 }
            hrun m3 $y_g [expr {$x - 6.2}] [expr {$x + 6.2}] 0.2
        }
        vrun m3 [expr {$x - 6}] [expr {$y - 10.22}] [expr {$y + 10.22}] 0.2
        if {$i == 0} {
            rect hvpsubdiff [expr {$x + 10.7}] [expr {$y - 10.74}] [expr {$x + $cap_pitch - 10.7}] [expr {$y + 10.74}]
        }
        if {$j == 0} {
            rect hvpsubdiff [expr {$x - 10.74}] [expr {$y + 10.6}] [expr {$x + 10.74}] [expr {$y + $cap_pitch - 10.6}]
        }
    }
}
rect hvpsubdiff [expr {$x_mcf0 + 10.7}] [expr {$y_mcf0 + 10.6}] [expr {$x_mcf0 + $cap_pitch - 10.7}] [expr {$y_mcf0 + $cap_pitch - 10.6}]
foreach i {0 1} {
    set x [expr {$x_mcf0 + $i * $cap_pitch - 6}]
    vrun m3 $x [expr {$y_mcf0 - 10.22}] [expr {$y_mcf0 + $cap_pitch + 10.22}] 0.2
}
set x_mcf_right [expr {$x_mcf0 + $cap_pitch + 11.12}]
set y_mcf_bottom [expr {$y_mcf0 - 11.1}]

# ------------------------------------------------------------------
# device rows around Metal4 track bands
# ------------------------------------------------------------------

# A band has a lower row, whose S/D and gates rise on Metal3 to their tracks,
# and an upper row, which comes down on Metal2 to a Via2 and Via3 stack.
# Tracks are packed from the left: nets whose spans do not meet share one.
# A device: name w l gate left right; a S/D on the row's rail joins the ring.
set gate_offset 0.28
set track_pitch 0.7

# nets that join two neighbouring devices and nothing else, kept off the
# tracks: nsh, between MSR5 and MSR4, which joins ncs to ncr
set joined {nsh}

# where a row's S/D jogs, gates and ring tie meet the band, without drawing
proc row_points {rows x0 rail} {
    set x $x0
    set points [list $rail [expr {$x0 - 1.4}]]
    foreach {name w l gate left right} $rows {
        set rx [expr {$l / 2.0 + 0.7}]
        set x [expr {$x + $rx}]
        set dx [expr {$l / 2.0 + 0.19}]
        foreach net [list $left $right] sign {-1 1} {
            if {$net eq $rail || $net in $::joined} { continue }
            lappend points $net [expr {$x + $sign * ($dx + 0.7)}]
        }
        lappend points $gate $x
        set x [expr {$x + $rx + 1.4}]
    }
    return [list $points [expr {$x - 1.4}]]
}

proc row_height {rows} {
    set ry 0
    foreach {name w l gate left right} $rows {
        set ry [expr {max($ry, $w / 2.0 + $::gate_offset + 0.37)}]
    }
    return $ry
}

# A band's segments: {role type rail x0 rows}; role lower or upper. Tracks
# are packed from the top down, left edge first, and a net that comes from
# above goes on a track above any net that rises from below at its column.
proc plan_band {band segments extra} {
    set above {}
    set uppers {}
    set lowers {}
    foreach segment $segments {
        lassign $segment role type rail x0 rows
        lassign [row_points $rows $x0 $rail] points
        # an upper row's stacks may move up to 2.8 um aside
        set margin [expr {$role eq "upper" ? 3.0 : 0.6}]
        foreach {net x} $points {
            lappend ::band_nets($band) $net
            lappend ::band_xs($band,$net) [expr {$x - $margin}] [expr {$x + $margin}]
            if {$role eq "upper"} { lappend uppers $net $x } else { lappend lowers $net $x }
        }
    }
    foreach {net x} $extra {
        lappend ::band_nets($band) $net
        lappend ::band_xs($band,$net) [expr {$x - 0.6}] [expr {$x + 0.6}]
    }
    set ::band_nets($band) [lsort -unique $::band_nets($band)]
    foreach {na xa} $uppers {
        foreach {nb xb} $lowers {
            if {$na ne $nb && abs($xa - $xb) < 0.75} { dict lappend above $nb $na }
        }
    }
    set spans {}
    foreach net $::band_nets($band) {
        set xs $::band_xs($band,$net)
        dict set spans $net [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    # the quiet nets go first, on the top tracks, then VSS on a track of its
    # own, which shields them from the logic's nets below
    set quiet [expr {[info exists ::quiet($band)] ? $::quiet($band) : {}}]
    set groups [list [lmap net $::band_nets($band) {expr {$net in $quiet ? $net : [continue]}}] \
                    [expr {"VSS" in $::band_nets($band) && [llength $quiet] ? {VSS} : {}}]]
    lappend groups [lmap net $::band_nets($band) {expr {$net in [concat {*}$groups] ? [continue] : $net}}]
    set t 0
    foreach left $groups {
    while {[llength $left]} {
        set ready {}
        foreach net $left {
            set blocked 0
            if {[dict exists $above $net]} {
                foreach upper [dict get $above $net] { if {$upper in $left} { set blocked 1; break } }
            }
            if {!$blocked} { lappend ready [list $net {*}[dict get $spans $net]] }
        }
        # a cycle of constraints: the stacks will step aside
        if {![llength $ready]} {
            foreach net $left { lappend ready [list $net {*}[dict get $spans $net]] }
        }
        set end -1e9
        foreach item [lsort -real -index 1 $ready] {
            lassign $item net x1 x2
            if {$x1 < $end + 0.8} { continue }
            set from_top($net) $t
            set ::track_span($band,$net) [list $x1 $x2]
            set end $x2
            set left [lsearch -all -inline -not -exact $left $net]
        }
        incr t
    }
    }
    foreach net $::band_nets($band) { set ::track_index($band,$net) [expr {$t - 1 - $from_top($net)}] }
    return $t
}

proc set_band_y {band y0} {
    foreach net $::band_nets($band) {
        set ::track_y($band,$net) [expr {$y0 + $::track_index($band,$net) * $::track_pitch}]
    }
    set ::m3_drops($band) {}
}

proc reach {band net x} {
    lassign $::track_span($band,$net) x1 x2
    set ::track_span($band,$net) [list [expr {min($x1, $x - 0.6)}] [expr {max($x2, $x + 0.6)}]]
}

# a Metal3 drop from a Via2 at (x, y) up to the net's track
proc to_track {band net x y} {
    set yt $::track_y($band,$net)
    square via2 $x $y 0.2
    vrun m3 $x $y $yt
    square via3 $x $yt 0.2
    reach $band $net $x
    lappend ::m3_drops($band) [list $x [expr {min($y, $yt)}] [expr {max($y, $yt)}]]
}

proc clear_of_drops {band x yt} {
    foreach d $::m3_drops($band) {
        lassign $d xd y1 y2
        if {abs($xd - $x) < 0.65 && $yt > $y1 - 0.5 && $yt < $y2 + 0.5} { return 0 }
    }
    return 1
}

set stack_shifts {0 0.2 -0.2 0.4 -0.4 0.6 -0.6 0.8 -0.8 1.0 -1.0 1.2 -1.2 1.6 -1.6 2.0 -2.0 2.4 -2.4 2.8 -2.8}

# A stack moved from x to xc on track t meets another point's Metal2 where
# that point's track lies below t (its Metal2 passes t) and it stands
# between x and xc or within 0.6 um of xc. others: x and track index pairs.
proc crosses {others x xc t} {
    foreach {xo to} $others {
        if {abs($xo - $x) < 0.01 || $to >= $t} { continue }
        if {abs($xo - $xc) < 0.6 || ($xo - $x) * ($xo - $xc) < 0} { return 1 }
    }
    return 0
}

proc stack_place {band net x others} {
    set yt $::track_y($band,$net)
    set t $::track_index($band,$net)
    foreach shift $::stack_shifts {
        set xs [expr {$x + $shift}]
        if {![clear_of_drops $band $xs $yt]} { continue }
        if {![crosses $others $x $xs $t]} { return $xs }
    }
    return ""
}

# from above the tracks: Metal2 down to the track, then a Via2 and Via3
# stack, moved aside where a Metal3 drop from below passes
proc from_above {band net x y others} {
    set yt $::track_y($band,$net)
    vrun m2 $x $y $yt 0.1
    set xs [stack_place $band $net $x $others]
    if {$xs eq ""} { error "no place for the stack of $net at $x in band $band" }
    hrun m2 $yt $x $xs 0.2
    stack23 $xs $yt
    reach $band $net $xs
}

# One row of single-finger devices with their own rings, 1.4 um apart and
# joined by tie diffusion. The gate contacts sit 0.06 um further out than the
# kit's default, so that a narrow device's strips keep 0.18 um of Metal1 from them.
proc mos_row {band role type rows x0 y rail} {
    set side [expr {$role eq "lower" ? 1 : -1}]
    set tie [expr {$type eq "pmos" ? "hvnsubdiff" : "hvpsubdiff"}]
    set x $x0
    set previous {}
    set ry_max 0
    set points {}
    foreach {name w l gate left right} $rows {
        set rx [expr {$l / 2.0 + 0.7}]
        set ry [expr {$w / 2.0 + $::gate_offset + 0.37}]
        set ry_max [expr {max($ry_max, $ry)}]
        set x [expr {$x + $rx}]
        set def [unit_cell sg13_hv_$type w $w l $l nf 1 guard 1 gate_to_polycont $::gate_offset]
        place $def X$name $x $y
        set dx [expr {$l / 2.0 + 0.19}]

        # drain and source, each jogged outwards on Metal2
        foreach net [list $left $right] sign {-1 1} {
            set xs [expr {$x + $sign * $dx}]
            set xv [expr {$xs + $sign * 0.7}]
            hrun m2 $y $xs [expr {$xv + $sign * 0.1}] 0.15
            if {$w < 0.45} {
                rect m1 [expr {min($xs, $xs + $sign * 0.17)}] [expr {$y - 0.3}] [expr {max($xs, $xs + $sign * 0.17)}] [expr {$y + 0.3}]
            }
            # a net between two neighbours only: joined on Metal2 beside the row
            if {$net in $::joined} {
                if {$sign > 0} { set ::joined_at($net) $xv } else { hrun m2 $y $::joined_at($net) $xv 0.15 }
                continue
            }
            if {$net eq $rail} {
                set yh [expr {max(0.1, $w / 2.0 - 0.1)}]
                rect m1 [expr {min($xs, $x + $sign * ($rx + 0.08))}] [expr {$y - $yh}] \
                        [expr {max($xs, $x + $sign * ($rx + 0.08))}] [expr {$y + $yh}]
                continue
            }
            lappend points $net $xv $y
        }

        # gate on the bar that faces the tracks
        set yg [expr {$y + $side * ($w / 2.0 + $::gate_offset)}]
        set yv [expr {$y + $side * ($ry + 0.55)}]
        vrun m2 $x $yg $yv 0.1
        lappend points $gate $x $yv

        # the other gate bar's pad, grown to Metal2's minimum area
        set yo [expr {$y - $side * ($w / 2.0 + $::gate_offset)}]
        vrun m2 $x $yo [expr {$y - $side * ($ry + 0.2)}] 0.1

        if {$previous ne ""} {
            lassign $previous xp rxp ryp
            set h [expr {min($ry, $ryp) + 0.3}]
            rect $tie [expr {$xp + $rxp}] [expr {$y - $h}] [expr {$x - $rx}] [expr {$y + $h}]
        }
        set previous [list $x $rx $ry]
        set x [expr {$x + $rx + 1.4}]
    }
    set x_end [expr {$x - 1.4}]

    # the ring to its rail, from a Metal1 tab left of the first device
    set x_tab [expr {$x0 - 1.4}]
    rect m1 [expr {$x0 - 1.8}] [expr {$y - 0.3}] [expr {$x0 + 0.08}] [expr {$y + 0.3}]
    square via1 $x_tab $y 0.2
    lappend points $rail $x_tab $y
    if {$type eq "pmos"} {
        rect nwell [expr {$x0 - 2.2}] [expr {$y - $ry_max - 1.0}] [expr {$x_end + 1.3}] [expr {$y + $ry_max + 1.0}]
    }

    set others {}
    foreach {net xp yp} $points { lappend others $xp $::track_index($band,$net) }
    foreach {net xp yp} $points {
        if {$side > 0} {
            to_track $band $net $xp $yp
        } else {
            from_above $band $net $xp $yp $others
        }
    }
    return [list $x_end $ry_max]
}

# antenna diodes: p+ in one well on VDDIO, in a lower row
proc antenna_row {band names x0 y} {
    set antenna [unit_cell dpantenna w 0.78 l 0.78]
    set x $x0
    foreach {name net} $names {
        place $antenna X$name $x $y
        square m1 $x $y 0.26
        to_track $band $net $x $y
        set x [expr {$x + 3.0}]
    }
    for {set xw $x0} {$xw < $x - 3.0} {set xw [expr {$xw + 3.0}]} {
        rect nwell [expr {$xw + 1.0}] [expr {$y - 1.21}] [expr {$xw + 2.0}] [expr {$y + 1.21}]
    }
    rect m1 [expr {$x0 + 0.7}] [expr {$y - 0.3}] [expr {$x0 + 2.3}] [expr {$y + 0.3}]
    square via1 [expr {$x0 + 1.5}] $y 0.2
    to_track $band VDDIO [expr {$x0 + 1.5}] $y
    return [expr {$x - 3.0 + 1.2}]
}

proc antenna_points {names x0} {
    set points {}
    set x $x0
    foreach {name net} $names {
        lappend points $net $x
        set x [expr {$x + 3.0}]
    }
    lappend points VDDIO [expr {$x0 + 1.5}]
    return $points
}

proc draw_tracks {band} {
    foreach net $::band_nets($band) {
        lassign $::track_span($band,$net) x1 x2
        hrun m4 $::track_y($band,$net) $x1 $x2 0.2
    }
}

# ------------------------------------------------------------------
# NGF's switches under the gate capacitors
# ------------------------------------------------------------------

# MSE4 and MBP share a ring. Their NGF and NG terminals fall on Metal2 to the
# array's outer lines, and their gates leave to the right on Metal3, bp and
# ENB beside each other, with a VSS line between them and the capacitors' gates.
set y_sw 38.6
set x_mse4 47.0
set x_mbp [expr {$x_mse4 + 0.95 + 1.4 + 0.925}]
set sw_gate $gate_offset
set mse4 [unit_cell sg13_hv_nmos w 2 l 0.5 nf 1 guard 1 gate_to_polycont $sw_gate]
set mbp  [unit_cell sg13_hv_nmos w 0.3 l 0.45 nf 1 guard 1 gate_to_polycont $sw_gate]
place $mse4 XMSE4 $x_mse4 $y_sw
place $mbp XMBP $x_mbp $y_sw
rect hvpsubdiff [expr {$x_mse4 + 0.95}] [expr {$y_sw - 1.1}] [expr {$x_mbp - 0.925}] [expr {$y_sw + 1.1}]
array set y_gate_run {bp 42.0 ENB 43.0}
set y_shield 45.5

# MSE4: NGF on the left, VSS on the right joined to the ring
hrun m2 $y_sw [expr {$x_mse4 - 0.44}] [expr {$x_mse4 - 1.24}] 0.15
vrun m2 [expr {$x_mse4 - 1.14}] $y_sw $outer(NGF) 0.1
square via2 [expr {$x_mse4 - 1.14}] $outer(NGF) 0.2
rect m1 [expr {$x_mse4 + 0.44}] [expr {$y_sw - 0.9}] [expr {$x_mse4 + 1.25}] [expr {$y_sw + 0.9}]
hrun m2 $y_sw [expr {$x_mse4 + 0.34}] [expr {$x_mse4 + 1.2}] 0.2
square via1 [expr {$x_mse4 + 1.0}] $y_sw 0.2
vrun m2 [expr {$x_mse4 + 1.0}] $y_sw $outer(VSSO) 0.1
square via2 [expr {$x_mse4 + 1.0}] $outer(VSSO) 0.2
vrun m2 $x_mse4 [expr {$y_sw + 1.0 + $sw_gate}] $y_gate_run(ENB) 0.1
vrun m2 $x_mse4 [expr {$y_sw - 1.0 - $sw_gate}] [expr {$y_sw - 1.57 - $sw_gate}] 0.1

# MBP: NG on the left, NGF on the right
foreach {net sign} {NG -1 NGF 1} {
    set xs [expr {$x_mbp + $sign * 0.415}]
    set xv [expr {$xs + $sign * 0.7}]
    hrun m2 $y_sw $xs [expr {$xv + $sign * 0.1}] 0.15
    rect m1 [expr {min($xs, $xs + $sign * 0.17)}] [expr {$y_sw - 0.3}] [expr {max($xs, $xs + $sign * 0.17)}] [expr {$y_sw + 0.3}]
    vrun m2 $xv $y_sw $outer($net) 0.1
    square via2 $xv $outer($net) 0.2
}
vrun m2 $x_mbp [expr {$y_sw + 0.15 + $sw_gate}] $y_gate_run(bp) 0.1
vrun m2 $x_mbp [expr {$y_sw - 0.15 - $sw_gate}] [expr {$y_sw - 0.72 - $sw_gate}] 0.1

foreach {net x1} [list bp $x_mbp ENB $x_mse4] {
    square via2 $x1 $y_gate_run($net) 0.2
    hrun m3 $y_gate_run($net) $x1 $x_right($net)
}
hrun m3 $y_shield [expr {$x_mse4 - 3.0}] $x_right(ENB) 0.2
square via2 [expr {$x_mse4 - 3.0}] $y_shield 0.2
vrun m2 [expr {$x_mse4 - 3.0}] $y_shield $outer(VSSO) 0.1
square via2 [expr {$x_mse4 - 3.0}] $outer(VSSO) 0.2

# cascode bias: MBC and MBT beside the gate capacitors, fed with ICAS on
# Metal4 from the right-hand column
set y_bias 40.5
set x_mbc 26.0
set x_mbt [expr {$x_mbc + 1.7 + 1.4 + 4.2}]
set y_icas_top 33.0
set y_icas_run 46.5
place [unit_cell sg13_hv_nmos w 8 l 2 nf 1 guard 1 gate_to_polycont $gate_offset] XMBC $x_mbc $y_bias
place [unit_cell sg13_hv_nmos w 1 l 7 nf 1 guard 1 gate_to_polycont $gate_offset] XMBT $x_mbt $y_bias
rect hvpsubdiff [expr {$x_mbc + 1.7}] [expr {$y_bias - 1.45}] [expr {$x_mbt - 4.2}] [expr {$y_bias + 1.45}]
rect m2 [expr {$x_mbc - 1.29}] [expr {$y_bias + 3.8}] [expr {$x_mbc - 0.4}] [expr {$y_bias + 4.43}]
hrun m2 $y_bias [expr {$x_mbc + 1.19}] [expr {$x_mbt - 3.69}] 0.15
rect m1 [expr {$x_mbt + 3.69}] [expr {$y_bias - 0.4}] [expr {$x_mbt + 4.9}] [expr {$y_bias + 0.4}]
square via1 [expr {$x_mbt + 4.6}] $y_bias 0.2
vrun m2 [expr {$x_mbt + 4.6}] $y_bias $outer(VSSO) 0.1
square via2 [expr {$x_mbt + 4.6}] $outer(VSSO) 0.2
foreach {x y_bar} [list $x_mbc [expr {$y_bias + 4.28}] $x_mbt [expr {$y_bias + 0.78}]] {
    vrun m2 $x $y_bar $y_icas_run 0.1
    stack23 $x $y_icas_run
}
hrun m4 $y_icas_run $x_mbc $x_right(ICAS) 0.2
vrun m4 $x_right(ICAS) $y_icas_top $y_icas_run 0.2
square via3 $x_right(ICAS) $y_icas_top 0.2

# gate capacitors: NGF up from the outer line, VSS down to it
set x_feed [expr {$x_mcf0 - 6}]
set y_frame [expr {$y_mcf0 - 10.22}]
vrun m2 $x_feed $outer(NGF) 36.0 0.1
square via2 $x_feed $outer(NGF) 0.2
square via2 $x_feed 36.0 0.2
vrun m3 $x_feed 36.0 $y_frame
hrun m3 $y_frame $x_feed [expr {$x_feed + $cap_pitch}] 0.2
set x_cap_tie [expr {$x_mcf0 - 10.55}]
square via1 $x_cap_tie [expr {$y_mcf0 - 10.55}] 0.2
vrun m2 $x_cap_tie [expr {$y_mcf0 - 10.55}] $outer(VSSO) 0.1
square via2 $x_cap_tie $outer(VSSO) 0.2

# ------------------------------------------------------------------
# bypass logic below the array: two bands of tracks, four rows
# ------------------------------------------------------------------

# row X: NG's copies and the hold logic under the plates, then the bias
# switches, the range switches with their drive, and half of the AOI,
# facing the array with their VSS rings
set row_x {
    MSE3     2   0.5  ENB         NG        VSS
    MSE1     0.3 0.45 EN          IREF      NG
    MRUN     2   2    NG          idle      VSS
    MDS      0.3 9    NG          tstart    VSS
    MDR      0.3 9    NG          trise     VSS
    MDF      0.3 9    NG          tfall     VSS
    MHN1     0.5 0.45 ENB         holdb     VSS
    MHN2     0.5 0.45 RST         holdb     VSS
    MHN3     0.5 0.45 idle        holdb     VSS
    MSC1     0.3 0.45 EN          ICAS      NCAS
    MSC3     2   0.5  ENB         NCAS      VSS
    MDR2     0.3 0.45 RNG         rngm      VSS
    MDR4     0.5 0.45 rngm        rngd      VSS
    MDR5     2   2    rngd        VSS       VSS
    MDB2     0.3 0.45 RNGB        rngbm     VSS
    MDB4     0.5 0.45 rngbm       rngbd     VSS
    MDB5     2   2    rngbd       VSS       VSS
    MSR1     0.6 0.45 rngd        NCAS      ncs
    MSR2     0.6 0.45 rngbd       ncs       VSS
    MSR5     0.6 0.45 range_idle  ncs       nsh
    MSR4     0.6 0.45 start_open  nsh       ncr
    MSR3     2   0.5  ENB         ncr       VSS
    MA1      0.5 0.45 RNG         range_idle s1
    MA2      0.5 0.45 rise_open   s1        VSS
}
# row Y: the windows', gates' and range drive's PMOS, then the AOI's other half
set row_y_p {
    MSE2     0.3 0.45 ENB         IREF      NG
    MSC2     0.3 0.45 ENB         ICAS      NCAS
    MHP1     1   0.4  ENB         VDDIO     h1
    MHP2     1   0.4  RST         h1        h2
    MHP3     1   0.4  idle        h2        holdb
    MWS      2   0.4  holdb       VDDIO     tstart
    MWR      2   0.4  RNG         VDDIO     trise
    MWF      2   0.4  RNGB        VDDIO     tfall
    MTStartP 1   1    tstart      VDDIO     start_done
    MOStartP 1   0.4  start_done  VDDIO     start_open
    MTRiseP  1   1    trise       VDDIO     rise_done
    MORiseP  1   0.4  rise_done   VDDIO     rise_open
    MTFallP  1   1    tfall       VDDIO     fall_done
    MOFallP  1   0.4  fall_done   VDDIO     fall_open
    MA5      1   0.4  RNG         VDDIO     a1
    MA6      1   0.4  rise_open   VDDIO     a1
    MA7      1   0.4  RNGB        a1        range_idle
    MA8      1   0.4  fall_open   a1        range_idle
    MGP1     0.3 4    start_done  VDDIO     bp
    MGP2     0.3 4    range_idle  VDDIO     bp
    MDR1     0.3 0.45 RNG         VDDIO     rngm
    MDR3     0.3 8    rngm        VDDIO     rngd
    MDB1     0.3 0.45 RNGB        VDDIO     rngbm
    MDB3     0.3 8    rngbm       VDDIO     rngbd
}
set row_y_n {
    MA3      0.5 0.45 RNGB        range_idle s2
    MA4      0.5 0.45 fall_open   s2        VSS
}
# row Y2: the idle pull-up and two timer inverters
set row_y2_p {
    MIU1     0.3 40   VSS         VDDIO     iu
    MIU2     0.3 40   VSS         iu        idle
}
set row_y2_n {
    MTRiseN  0.3 8    trise       rise_done VSS
    MTFallN  0.3 8    tfall       fall_done VSS
}
# row Z: slow pull-downs, the start inverter and the plates' antenna diodes
set row_z {
    MOStartN 0.3 40   start_done  start_open VSS
    MGN1     0.3 20   start_done  bp        b1
    MGN2     0.3 20   range_idle  b1        VSS
    MTStartN 0.3 8    tstart      start_done VSS
    MORiseN  0.5 0.45 rise_done   rise_open VSS
    MOFallN  0.5 0.45 fall_done   fall_open VSS
}
set antennas {DAS tstart DAR trise DAF tfall}

set x_rows -52.5
set quiet(1) {NG IREF ICAS NCAS ncr}
set gap_wells 4.6
lassign [row_points $row_y_p $x_rows VDDIO] points x_end
set x_y_n [expr {$x_end + $gap_wells}]
lassign [row_points $row_y2_p $x_rows VDDIO] points x_end
set x_y2_n [expr {$x_end + $gap_wells}]
lassign [row_points $row_z $x_rows VSS] points x_end
set x_antenna [expr {$x_end + 2.5}]

# MIM capacitors. Magic couples a plate to every wire under it, its Metal5
# sheet notwithstanding, so the bias plates (CNG, CNC) lie over the array and
# the logic's plates at the logic's foot, over band 2 and the rows beside it,
# clear of the bias switches at row Y's left end. The Metal5 links keep out
# of their columns. name size net x, where the tab lands on the net's
# band 1 track: x, and the net of the plate's sheet. CWS's sheet is on VDDIO,
# so that a rail step carries the held start plate with it.
set caps {
    CBP 26 bp          28.0 57.0 VSS
    CWS 13 tstart     -44.0 -37.5 VDDIO
    CWR 13 trise      -28.0 -21.5 VSS
    CWF 13 tfall      -12.0  -5.5 VSS
    CSO 10 start_open   4.0   9.0 VSS
    CID  8 idle        17.0  21.0 VSS
}
set caps_array {
    CNG 35 NG         -55.0  -5.0 -25.0 34.0
    CNC 40 NCAS       -16.0 -10.0  60.0 20.0
}

set extra1 {}
foreach {net x} [array get x_right] {
    if {$net in {VSSR VSSE VSSI}} { set net VSS }
    lappend extra1 $net $x
}
foreach net {EN ENB RNG RNGB RST VDDIO} { lappend extra1 $net $x_edge_right }
lappend extra1 NG $x_left(NG) IREF $x_left(IREF)
foreach {name size net x x_land under} $caps { lappend extra1 $net $x_land }

set segments1 [list [list upper nmos VSS $x_rows $row_x] \
                    [list lower pmos VDDIO $x_rows $row_y_p] [list lower nmos VSS $x_y_n $row_y_n]]
set segments2 [list [list upper pmos VDDIO $x_rows $row_y2_p] [list upper nmos VSS $x_y2_n $row_y2_n] \
                    [list lower nmos VSS $x_rows $row_z]]
set extra2 [antenna_points $antennas $x_antenna]
foreach {name size net x x_land under} $caps { lappend extra2 $under [expr {$x + $size / 2.0}] }

# how many of an upper row's stacks find no place, in track indices: a drop
# from below blocks its own track and every track under it
proc stack_misses {band segments} {
    set drops {}
    foreach segment $segments {
        lassign $segment role type rail x0 rows
        if {$role ne "lower"} { continue }
        lassign [row_points $rows $x0 $rail] points
        foreach {net x} $points { lappend drops [list $x $::track_index($band,$net)] }
    }
    set misses 0
    foreach segment $segments {
        lassign $segment role type rail x0 rows
        if {$role ne "upper"} { continue }
        lassign [row_points $rows $x0 $rail] points
        set others {}
        foreach {net x} $points { lappend others $x $::track_index($band,$net) }
        foreach {net x} $points {
            set t $::track_index($band,$net)
            set found 0
            foreach shift $::stack_shifts {
                set xc [expr {$x + $shift}]
                set free 1
                foreach d $drops {
                    lassign $d xd td
                    if {abs($xd - $xc) < 0.65 && $td >= $t} { set free 0; break }
                }
                if {!$free} { continue }
                if {[crosses $others $x $xc $t]} { continue }
                set found 1
                break
            }
            if {!$found} { incr misses; lappend ::missed "$net@$x" }
        }
    }
    return $misses
}

proc clear_band {band} {
    foreach name {band_nets band_xs track_index track_span} {
        array unset ::$name $band
        array unset ::$name $band,*
    }
}

# the upper rows are moved right, and if need be the lower ones a little,
# until every stack finds a place
proc fit_band {band segments extra x_limit} {
    set best ""
    foreach lower_shift {0 0.35 0.7 1.05} {
        for {set k 0} {$k < 60} {incr k} {
            set shifted {}
            set fits 1
            foreach segment $segments {
                lassign $segment role type rail x0 rows
                set dx [expr {$role eq "upper" ? 0.1 * $k : $lower_shift}]
                lappend shifted [list $role $type $rail [expr {$x0 + $dx}] $rows]
                if {[lindex [row_points $rows [expr {$x0 + $dx}] $rail] 1] > $x_limit} { set fits 0 }
            }
            if {!$fits} { continue }
            clear_band $band
            set ::missed {}
            set tracks [plan_band $band $shifted $extra]
            set misses [stack_misses $band $shifted]
            if {$best eq "" || $misses < [lindex $best 0]} { set best [list $misses $k $::missed] }
            if {$misses == 0} { return [list $tracks $shifted] }
        }
    }
    error "band $band: [lindex $best 0] stacks find no place at best ([lindex $best 2] at shift [lindex $best 1])"
}

# Metal5 links join the nets of both bands, each near the middle of the
# span the two bands share, 1 um from any other link and 2 um from a tab
plan_band 1 $segments1 $extra1
plan_band 2 $segments2 $extra2
set taken {}
foreach {name size net x x_land under} $caps {
    lappend taken [list $x_land 2.0]
    lappend taken [list [expr {$x + $size / 2.0}] [expr {$size / 2.0 + 1.6}]]
}
set links {}
foreach net $band_nets(1) {
    if {$net ni $band_nets(2)} { continue }
    lassign $track_span(1,$net) a1 a2
    lassign $track_span(2,$net) b1 b2
    set lo [expr {max($a1, $b1) + 0.6}]
    set hi [expr {min($a2, $b2) - 0.6}]
    if {$hi < $lo} { set lo [expr {($lo + $hi) / 2.0}]; set hi $lo }
    set middle [expr {($lo + $hi) / 2.0}]
    set clear 0
    for {set step 0} {$step < 1200 && !$clear} {incr step} {
        set x [expr {$middle + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * 0.2}]
        if {$x < $x_edge_left + 0.5 || $x > $x_edge_right - 0.5} { continue }
        set clear 1
        foreach item $taken {
            lassign $item xt gap
            if {abs($xt - $x) < $gap} { set clear 0; break }
        }
    }
    if {!$clear} { error "no place for the link of $net" }
    lappend taken [list $x 1.0]
    lappend links $net $x
}
# band 1's rows end short of the right-hand columns, which fall through it
lassign [fit_band 1 $segments1 [concat $extra1 $links] [expr {$x_right(ncr) - 0.8}]] tracks1 segments1
lassign [fit_band 2 $segments2 [concat $extra2 $links] [expr {$x_edge_right - 1.0}]] tracks2 segments2
puts "TRACKS band 1 $tracks1 band 2 $tracks2 links [expr {[llength $links] / 2}]"
foreach segment [concat $segments1 $segments2] {
    lassign $segment role type rail x0 rows
    set row_x0([lindex $rows 0]) $x0
}

# heights, from the array down
set ry_x  [row_height $row_x]
set ry_y  [expr {max([row_height $row_y_p], [row_height $row_y_n])}]
set ry_y2 [expr {max([row_height $row_y2_p], [row_height $row_y2_n])}]
set ry_z  [row_height $row_z]
set y_x   [expr {-$outer(NG) - 5.1 - $ry_x}]
set y_top1 [expr {$y_x - $ry_x - 1.3}]
set_band_y 1 [expr {$y_top1 - ($tracks1 - 1) * $track_pitch}]
set y_y   [expr {$y_top1 - ($tracks1 - 1) * $track_pitch - 1.3 - $ry_y}]
set y_y2  [expr {$y_y - $ry_y - 3.0 - $ry_y2}]
set y_top2 [expr {$y_y2 - $ry_y2 - 1.3}]
set_band_y 2 [expr {$y_top2 - ($tracks2 - 1) * $track_pitch}]
set y_z   [expr {$y_top2 - ($tracks2 - 1) * $track_pitch - 1.3 - $ry_z}]
set y_floor [expr {$y_z - max($ry_z, 1.21) - 0.6}]

# lower rows first, so that the upper rows' stacks can step around their drops
mos_row 1 lower pmos $row_y_p $row_x0(MSE2) $y_y VDDIO
mos_row 1 lower nmos $row_y_n $row_x0(MA3) $y_y VSS
mos_row 1 upper nmos $row_x $row_x0(MSE3) $y_x VSS
mos_row 2 lower nmos $row_z $row_x0(MOStartN) $y_z VSS
antenna_row 2 $antennas $x_antenna $y_z
mos_row 2 upper pmos $row_y2_p $row_x0(MIU1) $y_y2 VDDIO
mos_row 2 upper nmos $row_y2_n $row_x0(MTRiseN) $y_y2 VSS

foreach {net x} $links {
    square via4 $x $track_y(1,$net) 0.2
    square via4 $x $track_y(2,$net) 0.2
    vrun m5 $x $track_y(1,$net) $track_y(2,$net) 0.2
}
foreach {net x} $extra1 { reach 1 $net $x }

# right-hand columns down to band 1
set y_pin_ncas -22.0
set y_pin_icas -20.0
foreach {net y_from} [list ncr $band_y(ncr) NCAS $band_y(NCAS) ICAS $y_icas_top VSSI 34.0 VSSR 41.0 \
                          ncs $y_rcr(ncs) bp $y_gate_run(bp) VSSE 41.0 ENB $y_gate_run(ENB)] {
    set track [expr {$net in {VSSR VSSE VSSI} ? "VSS" : $net}]
    set y_to $track_y(1,$track)
    vrun m3 $x_right($net) $y_from $y_to
    square via3 $x_right($net) $y_to 0.2
}

# NG and IREF from the array's left-hand columns
vrun m3 $x_left(NG) [expr {-$outer(NG)}] $track_y(1,NG) 0.25
square via3 $x_left(NG) $track_y(1,NG) 0.2
vrun m3 $x_left(IREF) $band_y(IREF) $track_y(1,IREF)
square via3 $x_left(IREF) $track_y(1,IREF) 0.2

draw_tracks 1
draw_tracks 2

# ------------------------------------------------------------------
# MIM capacitors
# ------------------------------------------------------------------

proc mim {x1 y1 side} {
    rect mimcap $x1 $y1 [expr {$x1 + $side}] [expr {$y1 + $side}]
    rect mimcapcontact [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x1 + $side - 0.1}] [expr {$y1 + $side - 0.1}]
}

# a TopMetal1 tab from a plate to an island of Metal5 over its net's Metal4
proc plate_tab {x y_plate y_land} {
    rect m6 [expr {$x - 1.3}] [expr {min($y_plate, $y_land - 1.1)}] [expr {$x + 1.3}] [expr {max($y_plate, $y_land + 1.1)}]
    rect m5 [expr {$x - 1.2}] [expr {$y_land - 1.0}] [expr {$x + 1.2}] [expr {$y_land + 1.0}]
    rect via5 [expr {$x - 0.8}] [expr {$y_land - 0.6}] [expr {$x + 0.8}] [expr {$y_land + 0.6}]
    square via4 $x $y_land 0.2
}

# Each plate's bottom is a Metal5 sheet on VSS. Metal5 outside a plate stays
# narrower than 30 um, the kit's limit without slits.
proc sheet {x1 y1 x2 y2} { rect m5 $x1 $y1 $x2 $y2 }

# a tab from the plate's edge nearest the landing, straight or with one bend
proc tab_to {x y size x_land y_land} {
    set xc [expr {min(max($x_land, $x + 1.3), $x + $size - 1.3)}]
    set yc [expr {min(max($y_land, $y + 1.1), $y + $size - 1.1)}]
    rect m6 [expr {min($xc, $x_land) - 1.3}] [expr {$yc - 1.1}] [expr {max($xc, $x_land) + 1.3}] [expr {$yc + 1.1}]
    rect m6 [expr {$x_land - 1.3}] [expr {min($yc, $y_land) - 1.1}] [expr {$x_land + 1.3}] [expr {max($yc, $y_land) + 1.1}]
    rect m5 [expr {$x_land - 1.2}] [expr {$y_land - 1.0}] [expr {$x_land + 1.2}] [expr {$y_land + 1.0}]
    rect via5 [expr {$x_land - 0.8}] [expr {$y_land - 0.6}] [expr {$x_land + 0.8}] [expr {$y_land + 0.6}]
    square via4 $x_land $y_land 0.2
}

# the logic's plates stand on the block's floor, their sheets tied to band 2's tracks
foreach {name size net x x_land under} $caps {
    set y [expr {$y_floor + 1.2}]
    mim $x $y $size
    sheet [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + $size + 0.6}] [expr {$y + $size + 0.6}]
    tab_to $x $y $size $x_land $track_y(1,$net)
    square via4 [expr {$x + $size / 2.0}] $track_y(2,$under) 0.2
}
foreach {name size net x y x_land y_land} $caps_array {
    mim $x $y $size
    sheet [expr {$x - 0.6}] [expr {$y - 0.6}] [expr {$x + $size + 0.6}] [expr {$y + $size + 0.6}]
    tab_to $x $y $size $x_land $y_land
    square via3 $x_land $y_land 0.2
}
foreach x {-45.0 -10.0 15.0} { square via4 $x $band_y(VSS) 0.2 }
vrun m3 -25.0 $outer(NG) 34.0
vrun m3 $x_right(NCAS) $band_y(NCAS) 20.0

# over the banks and the gate capacitors
mim -56.3 47.0 40
plate_tab $x_ngm 48.0 $y_ngm
sheet -56.9 46.4 -15.7 87.6
sheet -16.3 35.4 [expr {$x_ring_tie + 0.8}] 47.0
stack23 $x_ring_tie 36.0
square via4 $x_ring_tie 36.0 0.2

set x_cnf [expr {$x_mcf0 - 9.5}]
mim $x_cnf 52.0 40
set x_land [expr {$x_mcf0 + 5.0}]
square via3 $x_land $y_frame 0.2
plate_tab $x_land 53.0 $y_frame
sheet [expr {$x_cnf - 0.6}] 51.4 [expr {$x_cnf + 40.6}] 92.6
set x_cnf_tie [expr {$x_cnf + 33.0}]
sheet [expr {$x_cnf_tie - 1.0}] [expr {$y_shield - 0.5}] [expr {$x_cnf_tie + 1.0}] 52.0
square via3 $x_cnf_tie $y_shield 0.2
square via4 $x_cnf_tie $y_shield 0.2

# ------------------------------------------------------------------
# ports
# ------------------------------------------------------------------

foreach net {IOUT0 IOUT1 IOUT2 IOUT3 VSS} {
    set y $band_y($net)
    port_label $net m4 $x_edge_left [expr {$y - 0.25}] [expr {$x_edge_left + 1.0}] [expr {$y + 0.25}]
}
foreach net {EN ENB RNG RNGB RST VDDIO} {
    set y $track_y(1,$net)
    lassign $track_span(1,$net) x1 x2
    hrun m4 $y $x1 $x_edge_right 0.2
    port_label $net m4 [expr {$x_edge_right - 1.0}] [expr {$y - 0.2}] $x_edge_right [expr {$y + 0.2}]
}

# the bias pins on Metal4 stubs from their columns
foreach {net x y edge} [list NCAS $x_right(NCAS) $y_pin_ncas $x_edge_right ICAS $x_right(ICAS) $y_pin_icas $x_edge_right \
                            NG $x_left(NG) [expr {-$outer(NG) - 1.5}] $x_edge_left IREF $x_left(IREF) -36.0 $x_edge_left] {
    square via3 $x $y 0.2
    hrun m4 $y $x $edge 0.2
    set x_label [expr {$edge > 0 ? $edge - 1.0 : $edge}]
    port_label $net m4 $x_label [expr {$y - 0.2}] [expr {$x_label + 1.0}] [expr {$y + 0.2}]
}

puts "SIZE x $x_edge_left $x_edge_right y $y_floor [expr {$y_r + 28.9}]"
write_top iref_out_mirror
quit -noprompt
