# ------------------------------------------------------------------
# iref_out_mirror.tcl  output mirror array, filter, timers and caps
# ------------------------------------------------------------------

source [file dirname [info script]]/common.tcl
new_top iref_out_mirror

proc vrun {type x y1 y2 {half 0.15}} {
    rect $type [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc hrun {type y x1 x2 {half 0.15}} {
    rect $type [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

# ------------------------------------------------------------------
# tracks: Metal4 lines, each as long as its drops reach
# ------------------------------------------------------------------

# bp sits away from bpb and bpeb: 7 fF from bp back onto bpb stalled the
# whole-circuit transient at the range edge. The bypass logic's lines run at the
# top, away from ngm: 2 fF from bpe onto ngm put the bypass release on the outputs.
set track_nets {
    NGF VSS NG NCAS ncr IREF ICAS ngm xb ncs idle ed rd edb rdb rdt s1 s2 s3
    n1 a1 a2 iu EN ENB RNG RNGB bpe bpeb bpb RST bp VDDIO
}
set y_n     40.4
set y_track [expr {$y_n + 6.4}]
set k 0
foreach net $track_nets {
    set track_y($net) [expr {$y_track + $k}]
    set track_span($net) {}
    incr k
}
set y_track_top [expr {$y_track + $k - 1}]

proc reach {net x} { lappend ::track_span($net) $x }

# a Metal3 drop from a Via2 at (x, y) to the net's track
set m3_drops {}
proc to_track {net x y} {
    set yt $::track_y($net)
    square via2 $x $y 0.2
    vrun m3 $x $y $yt
    square via3 $x $yt 0.2
    reach $net $x
    lappend ::m3_drops [list $x [expr {min($y, $yt)}] [expr {max($y, $yt)}]]
}

# from above the tracks: Metal2 down to the track, then a Via2 and Via3
# stack, moved sideways where a Metal3 drop from below passes
proc clear_of_drops {x yt} {
    foreach d $::m3_drops {
        lassign $d xd y1 y2
        if {abs($xd - $x) < 0.65 && $yt > $y1 - 0.5 && $yt < $y2 + 0.5} { return 0 }
    }
    return 1
}
proc stack_place {net x others} {
    set yt $::track_y($net)
    foreach shift {0 0.2 -0.2 0.4 -0.4 0.6 -0.6 0.8 -0.8 1.0 -1.0 1.2 -1.2 1.6 -1.6 2.0 -2.0} {
        set xs [expr {$x + $shift}]
        if {![clear_of_drops $xs $yt]} { continue }
        set free 1
        foreach xo $others {
            if {abs($xo - $x) < 0.01} { continue }
            if {abs($xo - $xs) < 0.6 || ($xo - $x) * ($xo - $xs) < 0} { set free 0; break }
        }
        if {$free} { return $xs }
    }
    return ""
}
proc from_above {net x y others} {
    set yt $::track_y($net)
    vrun m2 $x $y $yt 0.1
    set xs [stack_place $net $x $others]
    if {$xs eq ""} {
        puts "STACK no place for $net at $x"
        return
    }
    hrun m2 $yt $x $xs 0.2
    square via2 $xs $yt 0.2
    square via3 $xs $yt 0.2
    reach $net $xs
}

# where a row's drops would land, without drawing it
proc row_points {rows x0 rail} {
    set x $x0
    set points {}
    foreach {name w l gate left right} $rows {
        set rx [expr {$l / 2.0 + 0.7}]
        set x [expr {$x + $rx}]
        set dx [expr {$l / 2.0 + 0.19}]
        foreach net [list $left $right] sign {-1 1} {
            if {$net ne $rail} { lappend points $net [expr {$x + $sign * ($dx + 0.7)}] }
        }
        lappend points $gate $x
        set x [expr {$x + $rx + 1.4}]
    }
    return $points
}
proc row_misses {rows x0 rail} {
    set points [row_points $rows $x0 $rail]
    set xs {}
    foreach {net xp} $points { lappend xs $xp }
    set misses 0
    foreach {net xp} $points {
        if {[stack_place $net $xp $xs] eq ""} { incr misses }
    }
    return $misses
}

# ------------------------------------------------------------------
# mirror array: one row of units, reference in the middle
# ------------------------------------------------------------------

# Units at a 7 um pitch with their own rings; the gaps between rings are
# filled with tie diffusion, so the array is one substrate tie.
set bottom  [unit_cell sg13_hv_nmos w 11.5 l 4.2 nf 1 guard 1]
set cascode [unit_cell sg13_hv_nmos w 8 l 2 nf 2 guard 1]
set pitch 7.0
set x_a   10.0
set y_b   8.0
set y_c   [expr {$y_b + 12.2}]
proc x_col {c} { return [expr {$::x_a + $c * $::pitch}] }

# column offsets from the reference; each output's five sum to zero,
# its base unit (cascode on NCAS) first
array set units {
    0 {1 -10 -3 3 9}
    1 {-1 -9 -4 4 10}
    2 {2 -8 -5 5 6}
    3 {-2 -7 -6 7 8}
}
set centre 11
set last_col 22
for {set c 0} {$c <= $last_col} {incr c} { set role($c) D }
set role($centre) R
foreach out {0 1 2 3} {
    set u 0
    foreach offset $units($out) {
        set role([expr {$centre + $offset}]) [list $out $u]
        incr u
    }
}

array set bus_y  {NG 0.0 VSSB 1.0 NGF 2.0 ncr 27.0 NCAS 28.0 IREF 29.0 IOUT0 30.0 IOUT1 31.0 IOUT2 32.0 IOUT3 33.0 VSS 34.0}
array set bus_on {NG m3  VSSB m3  NGF m3  ncr m4   NCAS m4   IREF m4   IOUT0 m4   IOUT1 m4   IOUT2 m4   IOUT3 m4   VSS m4}

for {set c 0} {$c <= $last_col} {incr c} {
    set x [x_col $c]
    if {$role($c) eq "D"} {
        set tag D$c
    } elseif {$role($c) eq "R"} {
        set tag 0
    } else {
        set tag [join $role($c) _]
    }
    place $bottom  XMN$tag $x $y_b
    place $cascode XMK$tag $x $y_c

    # dummies: every terminal on the ring
    if {$role($c) eq "D"} {
        rect m1 [expr {$x - 2.8}] [expr {$y_b - 6.3}] [expr {$x + 2.8}] [expr {$y_b + 6.3}]
        rect m1 [expr {$x - 2.85}] [expr {$y_c - 4.55}] [expr {$x + 2.85}] [expr {$y_c + 4.55}]
        square via1 [expr {$x + 1.19}] $y_c 0.2
        drop [expr {$x + 1.19}] $y_c VSS
        continue
    }
    if {$role($c) eq "R"} {
        set gate_b NG
        set gate_c NCAS
        set drain IREF
    } else {
        lassign $role($c) out u
        set gate_b NGF
        set gate_c [expr {$u == 0 ? "NCAS" : "ncr"}]
        set drain IOUT$out
    }

    # bottom: source to the ring, gate down to its bus
    rect m1 [expr {$x + 2.2}] [expr {$y_b - 5.65}] [expr {$x + 2.85}] [expr {$y_b + 5.65}]
    drop $x [expr {$y_b - 5.97}] $gate_b

    # bottom drain to the cascode's source
    set x_d [expr {$x - 2.29}]
    set y_s [expr {$y_c - 2.5}]
    square via2 $x_d $y_b 0.2
    vrun m3 $x_d $y_b $y_s
    hrun m3 $y_s $x_d $x
    square via2 $x $y_s 0.2

    # cascode drains up to the output, both gates joined above the ring
    foreach side {-1 1} {
        set xs [expr {$x + $side * 2.38}]
        square via2 $xs [expr {$y_c + 1.0}] 0.2
        vrun m3 $xs [expr {$y_c + 1.0}] $bus_y($drain)
        square via3 $xs $bus_y($drain) 0.2
        vrun m2 [expr {$x + $side * 1.19}] [expr {$y_c + 4.1}] [expr {$y_c + 5.8}] 0.1
    }
    hrun m2 [expr {$y_c + 5.7}] [expr {$x - 1.29}] [expr {$x + 1.29}]
    square via2 $x [expr {$y_c + 5.7}] 0.2
    vrun m3 $x [expr {$y_c + 5.7}] $bus_y($gate_c)
    square via3 $x $bus_y($gate_c) 0.2
}

# tie diffusion between rings, across and between the two rows
for {set c 0} {$c <= $last_col} {incr c} {
    set x [x_col $c]
    rect hvpsubdiff [expr {$x - 2.8}] [expr {$y_b + 6.34}] [expr {$x + 2.8}] [expr {$y_c - 4.59}]
    if {$c < $last_col} {
        rect hvpsubdiff [expr {$x + 2.8}] [expr {$y_b - 6.64}] [expr {$x + $pitch - 2.8}] [expr {$y_c + 4.89}]
    }
}

# array buses
set x_left  [expr {[x_col 0] - 3.5}]
set x_right [expr {[x_col $last_col] + 3.5}]
foreach net {IOUT0 IOUT1 IOUT2 IOUT3} {
    hrun m4 $bus_y($net) 0.5 $x_right 0.25
}
# right-hand column: array nets up to their tracks, NGF beside VSS
set x_up(NGF)  [expr {$x_right + 1.0}]
set x_up(VSS)  [expr {$x_right + 1.8}]
set x_up(NCAS) [expr {$x_right + 2.6}]
set x_up(ncr)  [expr {$x_right + 3.4}]
set x_up(IREF) [expr {$x_right + 4.2}]
set x_edge     [expr {$x_right + 5.2}]

# NG and NGF under the bottom gates, a VSS line between them: the filter
# must not be bypassed by their coupling
hrun m3 $bus_y(NGF) [expr {[x_col 0] + 3.0}] $x_up(NGF) 0.25
hrun m3 $bus_y(NG) 4.85 [expr {[x_col $centre] + 0.25}] 0.25
hrun m3 $bus_y(VSSB) 5.85 [expr {$x_up(NGF) - 0.5}]
vrun m3 6.0 $bus_y(VSSB) $bus_y(VSS)
square via3 6.0 $bus_y(VSS) 0.2
hrun m4 $bus_y(ncr) [expr {[x_col 0] + 3.0}] $x_up(ncr) 0.25
hrun m4 $bus_y(NCAS) 2.85 $x_up(NCAS) 0.25
hrun m4 $bus_y(IREF) 1.85 $x_up(IREF) 0.25
hrun m4 $bus_y(VSS) 0.5 $x_up(VSS) 0.25

vrun m3 $x_up(NGF) $bus_y(NGF) $track_y(NGF)
square via3 $x_up(NGF) $track_y(NGF) 0.2
reach NGF $x_up(NGF)
vrun m3 $x_up(VSS) $bus_y(NGF) $bus_y(VSS)
foreach net {NCAS ncr IREF VSS} {
    square via3 $x_up($net) $bus_y($net) 0.2
    vrun m3 $x_up($net) $bus_y($net) $track_y($net)
    square via3 $x_up($net) $track_y($net) 0.2
    reach $net $x_up($net)
}

# left-hand column: the core's nets down to the bottom edge
set y_pin -1.0
foreach {net x} {IREF 2.0 NCAS 3.0} {
    square via3 $x $bus_y($net) 0.2
    vrun m3 $x $bus_y($net) $y_pin
}
# NG also climbs here to its string and its track
vrun m3 5.0 $track_y(NG) $y_pin
set x_icas 4.0
vrun m3 $x_icas $track_y(ICAS) $y_pin
square via3 $x_icas $track_y(ICAS) 0.2
reach ICAS $x_icas

# ------------------------------------------------------------------
# control row: NMOS, then the tracks, then PMOS
# ------------------------------------------------------------------

# name  w  l  gate  left  right; a rail on the right joins the ring
set nmos_row {
    MSE1  0.3 0.45 EN    IREF  NG
    MSE3  2   0.5  ENB   NG    VSS
    MSE4  2   0.5  ENB   NGF   VSS
    MBP   0.3 0.45 bp    NG    NGF
    MSC1  0.3 0.45 EN    ICAS  NCAS
    MSC3  2   0.5  ENB   NCAS  VSS
    MSR1  0.6 0.45 RNG   NCAS  ncs
    MSR2  0.6 0.45 RNGB  ncs   VSS
    MSR4  0.6 0.45 bpe   ncs   ncr
    MSR3  2   0.5  ENB   ncr   VSS
    MBC   8   2    ICAS  ICAS  xb
    MBT   1   7    ICAS  xb    VSS
    MRUN  2   2    NG    idle  VSS
    MTE1  1   0.45 ENB   ed    VSS
    MTE2  1   0.45 idle  ed    VSS
    MTE3  1   0.45 RST   ed    VSS
    MIRN  0.3 4    rd    rdb   VSS
    MITN  0.3 0.45 rdb   rdt   VSS
    MA1   0.5 0.45 EN    bpb   s1
    MA2   0.5 0.45 edb   s1    VSS
    MA3   0.5 0.45 RNG   bpb   s2
    MA4   0.5 0.45 rdb   s2    VSS
    MA5   0.5 0.45 RNGB  bpb   s3
    MA6   0.5 0.45 rdt   s3    VSS
    MNEN1 0.5 0.45 EN    bpeb  n1
    MNEN2 0.5 0.45 edb   n1    VSS
    MBEN  0.3 4    bpeb  bpe   VSS
    MBPN  0.3 40   bpb   bp    VSS
}
set upper_nmos {
    MIEN  0.3 8    ed    edb   VSS
}
set pmos_row {
    MSE2  0.3 0.45 ENB   IREF  NG
    MSC2  0.3 0.45 ENB   ICAS  NCAS
    MIU1  0.3 40   VSS   iu    VDDIO
    MIU2  0.3 40   VSS   idle  iu
    MIEP  1   1    ed    edb   VDDIO
    MIRP  0.3 4    rd    rdb   VDDIO
    MITP  0.6 0.4  rdb   rdt   VDDIO
    MA7   1   0.4  EN    a1    VDDIO
    MA8   1   0.4  edb   a1    VDDIO
    MA9   1   0.4  RNG   a2    a1
    MA10  1   0.4  rdb   a2    a1
    MA11  1   0.4  RNGB  bpb   a2
    MA12  1   0.4  rdt   bpb   a2
    MNEP1 0.5 0.4  EN    bpeb  VDDIO
    MNEP2 0.5 0.4  edb   bpeb  VDDIO
    MBEP  0.5 4    bpeb  bpe   VDDIO
    MBPP  0.3 4    bpb   bp    VDDIO
}

# One row of single-finger devices, rings 0.8 um apart with tie diffusion
# between them; side +1 drops up (NMOS below the tracks), -1 comes down from
# above. The gate contacts sit 0.06 um further out than the kit's default, so
# that a narrow device's strips keep 0.18 um of Metal1 from them.
set gate_offset 0.28
proc mos_row {type rows x0 y side rail tie} {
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

    set xs {}
    foreach {net xp yp} $points { lappend xs $xp }
    foreach {net xp yp} $points {
        if {$side > 0} {
            to_track $net $xp $yp
        } else {
            from_above $net $xp $yp $xs
        }
    }
    return [list [expr {$x - 1.4}] $ry_max]
}

# the row's ring to its rail, from a Metal1 tab left of the first device
proc row_tie {x_ring y net {side 1}} {
    set x [expr {$x_ring - 1.4}]
    rect m1 [expr {$x_ring - 1.8}] [expr {$y - 0.3}] [expr {$x_ring + 0.08}] [expr {$y + 0.3}]
    square via1 $x $y 0.2
    if {$side > 0} {
        to_track $net $x $y
    } else {
        from_above $net $x $y {}
    }
}

# antenna diodes on rd and ed, left of the NMOS row: p+ in one well, its ring on VDDIO
set antenna [unit_cell dpantenna w 0.78 l 0.78]
set x_diode 14.5
set x_first_diode $x_diode
foreach {name net} {DAR rd DAE ed} {
    place $antenna X$name $x_diode $y_n
    square m1 $x_diode $y_n 0.26
    to_track $net $x_diode $y_n
    set x_diode [expr {$x_diode + 3.0}]
}
set x_nmos [expr {$x_diode + 2.5}]
rect nwell [expr {$x_first_diode + 1.0}] [expr {$y_n - 1.21}] [expr {$x_first_diode + 2.0}] [expr {$y_n + 1.21}]
rect m1 [expr {$x_first_diode + 0.7}] [expr {$y_n - 0.3}] [expr {$x_first_diode + 2.3}] [expr {$y_n + 0.3}]
square via1 [expr {$x_first_diode + 1.5}] $y_n 0.2
to_track VDDIO [expr {$x_first_diode + 1.5}] $y_n

lassign [mos_row nmos $nmos_row $x_nmos $y_n 1 VSS hvpsubdiff] x_nmos_end ry_n
row_tie [expr {$x_nmos + 0.0}] $y_n VSS

set y_p [expr {$y_track_top + 3.2}]
# the PMOS row's start is chosen so that every stack finds a place
set x_pmos 15.0
set best 999
for {set k 0} {$k < 80} {incr k} {
    set x_try [expr {15.0 + 0.1 * $k}]
    set misses [row_misses $pmos_row $x_try VDDIO]
    if {$misses < $best} { set best $misses; set x_pmos $x_try }
    if {$misses == 0} { break }
}
puts "PMOS start $x_pmos misses $best"
lassign [mos_row pmos $pmos_row $x_pmos $y_p -1 VDDIO hvnsubdiff] x_pmos_end ry_p
row_tie $x_pmos $y_p VDDIO -1
rect nwell [expr {$x_pmos - 1.6}] [expr {$y_p - $ry_p - 1.0}] [expr {$x_pmos_end + 1.3}] [expr {$y_p + $ry_p + 1.0}]
set x_upper [expr {$x_pmos_end + 3.0}]
lassign [mos_row nmos $upper_nmos $x_upper $y_p -1 VSS hvpsubdiff] x_upper_end ry_u
row_tie $x_upper $y_p VSS -1
puts "ROWS nmos $x_nmos..$x_nmos_end pmos $x_pmos..$x_pmos_end upper $x_upper_end right [expr {$x_right + 1.0}]"

# ------------------------------------------------------------------
# resistor strings: segments of 50 um in two banks, end dummies
# ------------------------------------------------------------------

set seg_l   50.0
set seg_p   0.98
set half_l  [expr {$seg_l / 2.0}]
set head_lo [expr {$half_l + 0.095}]
set head_hi [expr {$half_l + 0.385}]
set y_r     [expr {$y_p + 37.5}]

# bank: model, first segment x, strings {name count start end}
set banks {
    rppd  {RN1 20 NG ngm RN2 20 ngm NGF}
    rhigh {RTE 32 EN ed RTR 32 RNG rd RCR 20 ncs ncr}
}


set ends {}
set x_bank 14.0
foreach {model strings} $banks {
    set count 2
    foreach {name n a b} $strings { incr count $n }
    set width [expr {($count - 1) * $seg_p}]
    set x0 [expr {$x_bank + 1.6}]
    set cell [unit_cell $model w 0.5 l $seg_l nx $count bar 0 guard 0 vias 0]
    place $cell X$model [expr {$x0 + $width / 2.0}] $y_r
    set i 1
    set previous_end {}
    foreach {name n a b} $strings {
        set first $i
        set final [expr {$i + $n - 1}]
        for {set j $first} {$j < $final} {incr j} {
            set side [expr {($j - $first) % 2 == 0 ? 1 : -1}]
            res_link $y_r [expr {$x0 + $j * $seg_p}] [expr {$x0 + ($j + 1) * $seg_p}] $side
        }
        if {$previous_end ne "" && [lindex $previous_end 1] eq $a} {
            res_link $y_r [lindex $previous_end 0] [expr {$x0 + $first * $seg_p}] -1
        } else {
            lappend ends $a [expr {$x0 + $first * $seg_p}]
        }
        lappend ends $b [expr {$x0 + $final * $seg_p}]
        set previous_end [list [expr {$x0 + $final * $seg_p}] $b]
        set i [expr {$final + 1}]
    }
    set x1 [expr {$x0 - 1.6}]
    set x2 [expr {$x0 + $width + 1.6}]
    ptap_ring $x1 [expr {$y_r - 27.9}] $x2 [expr {$y_r + 27.9}]
    foreach j [list 0 [expr {$count - 1}]] {
        res_stub $y_r [expr {$x0 + $j * $seg_p}] 1 [expr {$y_r + 28.4}]
        res_stub $y_r [expr {$x0 + $j * $seg_p}] -1 [expr {$y_r - 28.4}]
    }
    set bank_ring($model) [list $x1 $x2]
    set x_bank [expr {$x2 + 3.0}]
}
# ngm is also the link between RN1 and RN2; it leaves like a string end
set x_ngm [lindex $ends [expr {[lsearch -exact $ends ngm] + 1}]]
set ends [lreplace $ends [lsearch -exact $ends ngm] [expr {[lsearch -exact $ends ngm] + 1}]]
lappend ends ngm $x_ngm

# VSS lines from the ring between the filter's nets and after them
set filter {}
foreach net {NG ngm NGF EN} { lappend filter [lindex $ends [expr {[lsearch -exact $ends $net] + 1}]] }
foreach a [lrange $filter 0 end-1] b [lrange $filter 1 end] {
    lappend ends VSS [expr {($a + $b) / 2.0}]
}
set ends [lsort -stride 2 -index 1 -real $ends]
lassign $bank_ring(rppd) r1 r2
lassign $bank_ring(rhigh) r3 r4
rect m1 [expr {$r2 + 0.3}] [expr {$y_r - 28.6}] [expr {$r3 - 0.3}] [expr {$y_r - 28.2}]

# string ends: Metal1 stub, Via1 inside the ring, Metal2 down to a Metal3
# run that leads to the left-hand column; higher runs turn further left
set y_run0 [expr {$y_r - 28.6}]
set k 0
set runs [expr {[llength $ends] / 2}]
foreach {net x} $ends {
    if {$net eq "VSS"} {
        set y_via [expr {$y_r - 28.4}]
        square m1 $x $y_via 0.3
    } else {
        set y_via [expr {$y_r - 26.2}]
        res_stub $y_r $x -1 [expr {$y_via - 0.2}]
    }
    square via1 $x $y_via 0.2
    set y_run [expr {$y_run0 - 0.6 * $k}]
    vrun m2 $x $y_via $y_run 0.1
    square via2 $x $y_run 0.2
    set x_col_run [expr {5.0 + 0.7 * $k}]
    hrun m3 $y_run $x_col_run $x
    vrun m3 $x_col_run $y_run $track_y($net)
    square via3 $x_col_run $track_y($net) 0.2
    reach $net $x_col_run
    incr k
}
puts "RUNS bottom [expr {$y_run0 - 0.6 * ($runs - 1)}] pmos top [expr {$y_p + $ry_p + 0.3}]"


# ------------------------------------------------------------------
# MIM capacitors: two rows over the block, each top plate led by a
# TopMetal1 tab to an island on its net's track
# ------------------------------------------------------------------

set y_low  2.6
set y_high [expr {$y_p + 4.0}]
set caps {}
foreach {row y0 list} [list low $y_low {CNF 40 NGF CNC 40 NCAS CNG 35 NG CNM 40 ngm} \
                            high $y_high {CTE 53 ed CTR 53 rd CBP 26 bp}] {
    set x 2.0
    foreach {name side net} $list {
        set xt [expr {$x + $side / 2.0}]
        reach $net $xt
        lappend caps [list $row $x $y0 $side $net $xt]
        set x [expr {$x + $side + 2.5}]
    }
    set row_end($row) [expr {$x - 2.5}]
}

# ------------------------------------------------------------------
# track lines
# ------------------------------------------------------------------

foreach net $track_nets {
    if {[llength $track_span($net)] == 0} { continue }
    set xs [lsort -real $track_span($net)]
    set x1 [expr {[lindex $xs 0] - 0.5}]
    set x2 [expr {[lindex $xs end] + 0.5}]
    if {$net in {EN ENB RNG RNGB RST}} { set x2 $x_edge }
    if {$net in {VDDIO VSS}} { set x1 0.5; set x2 $x_edge }
    hrun m4 $track_y($net) $x1 $x2 0.25
    set track_x($net) [list $x1 $x2]
}

proc mim {x1 y1 side} {
    rect mimcap $x1 $y1 [expr {$x1 + $side}] [expr {$y1 + $side}]
    rect mimcapcontact [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x1 + $side - 0.1}] [expr {$y1 + $side - 0.1}]
}

proc plate_tab {x y_plate net} {
    set yt $::track_y($net)
    rect m6 [expr {$x - 1.3}] [expr {min($y_plate, $yt - 1.1)}] [expr {$x + 1.3}] [expr {max($y_plate, $yt + 1.1)}]
    rect m5 [expr {$x - 1.2}] [expr {$yt - 1.0}] [expr {$x + 1.2}] [expr {$yt + 1.0}]
    rect via5 [expr {$x - 0.8}] [expr {$yt - 0.6}] [expr {$x + 0.8}] [expr {$yt + 0.6}]
    rect via4 [expr {$x - 0.5}] [expr {$yt - 0.25}] [expr {$x + 0.5}] [expr {$yt + 0.25}]
}

foreach cap $caps {
    lassign $cap row x y0 side net xt
    mim $x $y0 $side
    if {$row eq "low"} {
        plate_tab $xt [expr {$y0 + $side - 1.0}] $net
    } else {
        plate_tab $xt [expr {$y0 + 1.0}] $net
    }
}

# bottom plates: one Metal5 sheet a row, on VSS
rect m5 1.4 [expr {$y_low - 0.6}] [expr {$row_end(low) + 0.6}] [expr {$y_low + 40.6}]
foreach x {20.0 60.0 100.0 140.0} {
    rect via4 [expr {$x - 0.5}] [expr {$bus_y(VSS) - 0.25}] [expr {$x + 0.5}] [expr {$bus_y(VSS) + 0.25}]
}
rect m5 1.4 [expr {$y_high - 0.6}] [expr {$row_end(high) + 0.6}] [expr {$y_high + 53.6}]

# upper sheet to the bank ring through a via stack
set x_stack [expr {[lindex $bank_ring(rppd) 1] + 0.5}]
set y_stack $y_r
square m1 $x_stack $y_stack 0.4
square via1 $x_stack $y_stack 0.2
square via2 $x_stack $y_stack 0.2
square via3 $x_stack $y_stack 0.2
rect via4 [expr {$x_stack - 0.5}] [expr {$y_stack - 0.25}] [expr {$x_stack + 0.5}] [expr {$y_stack + 0.25}]

# ------------------------------------------------------------------
# ports
# ------------------------------------------------------------------

foreach net {IOUT0 IOUT1 IOUT2 IOUT3} {
    set y $bus_y($net)
    port_label $net m4 0.5 [expr {$y - 0.25}] 1.5 [expr {$y + 0.25}]
}
foreach net {EN ENB RNG RNGB RST} {
    set y $track_y($net)
    set x2 [lindex $track_x($net) 1]
    port_label $net m4 [expr {$x2 - 1.0}] [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
}
foreach {net x} [list IREF 2.0 NCAS 3.0 ICAS $x_icas NG 5.0] {
    port_label $net m3 [expr {$x - 0.15}] $y_pin [expr {$x + 0.15}] [expr {$y_pin + 0.5}]
}
port_label VSS m4 0.5 [expr {$bus_y(VSS) - 0.25}] 1.5 [expr {$bus_y(VSS) + 0.25}]
set y $track_y(VDDIO)
port_label VDDIO m4 0.5 [expr {$y - 0.25}] 1.5 [expr {$y + 0.25}]

write_top iref_out_mirror
quit -noprompt
