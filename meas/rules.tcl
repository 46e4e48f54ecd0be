# ----------------------------------------------------------------------------
# rules.tcl  LU.b and wide-metal spacing, measured on GDS
# ----------------------------------------------------------------------------
#
#   tclsh meas/rules.tcl FILE.gds ?FILE.gds ...?
#
# Prints, for each file, lub_worst_um (the farthest point of any N+ area outside a well from its
# nearest substrate tie) and widemetal_worst_um (the least margin of a wide-metal space), then one
# line for each violation. Exits 1 on any violation, 2 on a file that can't be read.
#
# Layers and derivations follow the kit's DRC deck: N+ Activ = Activ not pSD (not nSD block),
# pwell = not NWell (not PWell block), tie = Activ and pSD in pwell. Every polygon is cut into
# rectangles (a slanted edge into slabs 50 nm high, each taken at its middle), and rectangles of
# one layer that abut with the same span are joined again before widths are taken.

source [file join [file dirname [file normalize [info script]]] gds.tcl]

namespace eval rules {
    # layer/datatype
    variable layer
    array set layer {
        activ    1/0    psd      14/0   nsdblock 7/21   nwell    31/0   pwellblock 46/21
        metal1   8/0    metal2   10/0   metal3   30/0   metal4   50/0   metal5   67/0
        topmetal2 134/0
    }

    # rule values, um: layer, least width of a wide line, least run, least space
    variable wide_rules {
        {metal1    0.3   1.0   0.22}
        {metal2    0.39  1.0   0.24}
        {metal3    0.39  1.0   0.24}
        {metal4    0.39  1.0   0.24}
        {metal5    0.39  1.0   0.24}
        {metal1    10.0  10.0  0.6}
        {metal2    10.0  10.0  0.6}
        {metal3    10.0  10.0  0.6}
        {metal4    10.0  10.0  0.6}
        {metal5    10.0  10.0  0.6}
        {topmetal2 5.0   50.0  5.0}
    }
    variable lub_max 20.0
    variable lub_step 0.1

    # edges of a LU.b sample tile and of a search bucket, um
    variable lub_tile  1.0
    variable bucket_um 5.0
}

# ---- flattening --------------------------------------------------------------

# transform {reflect angle dx dy} applied to a point: reflect about x, rotate, translate
proc rules::apply {t x y} {
    lassign $t reflect angle dx dy
    if {$reflect} { set y [expr {-$y}] }
    switch -- $angle {
        0   { set u $x; set v $y }
        90  { set u [expr {-$y}]; set v $x }
        180 { set u [expr {-$x}]; set v [expr {-$y}] }
        270 { set u $y; set v [expr {-$x}] }
        default { error "angle $angle is not a multiple of 90 degrees" }
    }
    return [list [expr {$u + $dx}] [expr {$v + $dy}]]
}

# outer after inner: a point in the child goes through inner, then outer
proc rules::compose {outer inner} {
    lassign $inner r1 a1 x1 y1
    lassign $outer r2 a2 x2 y2
    set angle [expr {$r2 ? (360 - $a1) % 360 : $a1}]
    set angle [expr {($angle + $a2) % 360}]
    lassign [apply $outer $x1 $y1] dx dy
    return [list [expr {$r1 ^ $r2}] $angle $dx $dy]
}

proc rules::ref_transform {element dx dy} {
    if {[dict exists $element mag] && abs([dict get $element mag] - 1.0) > 1e-9} {
        error "magnified reference to [dict get $element sname]"
    }
    set angle 0
    if {[dict exists $element angle]} {
        set angle [expr {round([dict get $element angle]) % 360}]
        if {abs([dict get $element angle] - round([dict get $element angle])) > 1e-6} {
            error "reference to [dict get $element sname] at a non-integer angle"
        }
    }
    set reflect [expr {[dict exists $element reflect] ? [dict get $element reflect] : 0}]
    return [list $reflect $angle $dx $dy]
}

# rectangles {x1 y1 x2 y2} (DBU) of a polygon, cut into horizontal slabs; where a slab holds a
# slanted edge it is cut again into slabs at most SLAB high, each taken at its middle
proc rules::polygon_rects {pts slab} {
    set n [expr {[llength $pts] / 2}]
    if {[lindex $pts 0] == [lindex $pts end-1] && [lindex $pts 1] == [lindex $pts end]} { incr n -1 }
    set edges {}
    set ys {}
    for {set i 0} {$i < $n} {incr i} {
        set j [expr {($i + 1) % $n}]
        set xa [lindex $pts [expr {2 * $i}]]; set ya [lindex $pts [expr {2 * $i + 1}]]
        set xb [lindex $pts [expr {2 * $j}]]; set yb [lindex $pts [expr {2 * $j + 1}]]
        lappend ys $ya
        if {$ya != $yb} {
            if {$ya > $yb} { lassign [list $xb $yb $xa $ya] xa ya xb yb }
            lappend edges [list $xa $ya $xb $yb]
        }
    }
    set ys [lsort -integer -unique $ys]
    set rects {}
    foreach y1 [lrange $ys 0 end-1] y2 [lrange $ys 1 end] {
        set crossing [lmap e $edges {
            lassign $e xa ya xb yb
            if {$ya <= $y1 && $y2 <= $yb} { set e } else continue
        }]
        set slanted [llength [lmap e $crossing { if {[lindex $e 0] != [lindex $e 2]} { set e } else continue }]]
        set cuts [expr {$slanted ? max(1, int(ceil(($y2 - $y1) / double($slab)))) : 1}]
        for {set k 0} {$k < $cuts} {incr k} {
            set lo [expr {$y1 + ($y2 - $y1) * $k / $cuts}]
            set hi [expr {$y1 + ($y2 - $y1) * ($k + 1) / $cuts}]
            set mid [expr {($lo + $hi) / 2.0}]
            set xs [lsort -real [lmap e $crossing {
                lassign $e xa ya xb yb
                expr {round($xa + ($xb - $xa) * ($mid - $ya) / double($yb - $ya))}
            }]]
            if {[llength $xs] % 2} { error "open polygon" }
            foreach {xa xb} $xs { if {$xb > $xa} { lappend rects [list [expr {int($xa)}] $lo [expr {int($xb)}] $hi] } }
        }
    }
    return $rects
}

proc rules::path_rects {element} {
    set xy [dict get $element xy]
    set w [expr {[dict exists $element width] ? abs([dict get $element width]) : 0}]
    set type [expr {[dict exists $element pathtype] ? [dict get $element pathtype] : 0}]
    if {$type ni {0 2}} { error "path type $type" }
    set ext [expr {$type == 2 ? $w / 2 : 0}]
    set h [expr {$w / 2}]
    set rects {}
    foreach {xa ya} [lrange $xy 0 end-2] {xb yb} [lrange $xy 2 end] {
        if {$xa == $xb} {
            lappend rects [list [expr {$xa - $h}] [expr {min($ya, $yb) - $ext}] [expr {$xa + $h}] [expr {max($ya, $yb) + $ext}]]
        } elseif {$ya == $yb} {
            lappend rects [list [expr {min($xa, $xb) - $ext}] [expr {$ya - $h}] [expr {max($xa, $xb) + $ext}] [expr {$ya + $h}]]
        } else {
            error "path segment ($xa,$ya)-($xb,$yb) is not Manhattan"
        }
    }
    return $rects
}

# Flat rectangles (DBU) of the wanted layers: dict layer/datatype -> list
proc rules::flatten {gds wanted} {
    set out {}
    foreach key $wanted { dict set out $key {} }
    flatten_cell $gds [dict get $gds top] {0 0 0 0} $wanted out 0
    return $out
}

proc rules::flatten_cell {gds name t wanted outvar depth} {
    upvar 1 $outvar out
    if {$depth > 50} { error "references nest deeper than 50 (a loop?)" }
    if {![dict exists $gds cells $name]} { error "reference to a missing cell $name" }
    foreach element [dict get $gds cells $name] {
        set kind [dict get $element kind]
        if {$kind in {8 9}} {
            set key [dict get $element layer]/[dict get $element datatype]
            if {$key ni $wanted} { continue }
            set local [expr {$kind == 8 ? [polygon_rects [dict get $element xy] [dict get $gds slab]] : [path_rects $element]}]
            foreach r $local {
                lassign $r x1 y1 x2 y2
                lassign [apply $t $x1 $y1] u1 v1
                lassign [apply $t $x2 $y2] u2 v2
                dict lappend out $key [list [expr {min($u1, $u2)}] [expr {min($v1, $v2)}] [expr {max($u1, $u2)}] [expr {max($v1, $v2)}]]
            }
        } elseif {$kind == 10} {
            lassign [dict get $element xy] dx dy
            flatten_cell $gds [dict get $element sname] [compose $t [ref_transform $element $dx $dy]] $wanted out [expr {$depth + 1}]
        } elseif {$kind == 11} {
            lassign [dict get $element colrow] cols rows
            lassign [dict get $element xy] x0 y0 xc yc xr yr
            set base [ref_transform $element 0 0]
            for {set c 0} {$c < $cols} {incr c} {
                for {set r 0} {$r < $rows} {incr r} {
                    set dx [expr {$x0 + $c * ($xc - $x0) / $cols + $r * ($xr - $x0) / $rows}]
                    set dy [expr {$y0 + $c * ($yc - $y0) / $cols + $r * ($yr - $y0) / $rows}]
                    flatten_cell $gds [dict get $element sname] [compose $t [lreplace $base 2 3 $dx $dy]] $wanted out [expr {$depth + 1}]
                }
            }
        }
    }
}

# ---- buckets -------------------------------------------------------------------

proc rules::cell {v size} { return [expr {int(floor($v / double($size)))}] }

# bounding box of rects, or {} for none
proc rules::extent {rects} {
    if {![llength $rects]} { return {} }
    lassign [lindex $rects 0] ex1 ey1 ex2 ey2
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        set ex1 [expr {min($ex1, $x1)}]; set ey1 [expr {min($ey1, $y1)}]
        set ex2 [expr {max($ex2, $x2)}]; set ey2 [expr {max($ey2, $y2)}]
    }
    return [list $ex1 $ey1 $ex2 $ey2]
}

# square cells SIZE DBU wide: dict size, extent, cells ("ix,iy" -> indices into rects), each
# rectangle listed in every cell it touches
proc rules::bucket {rects size} {
    set cells {}
    set i 0
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        set ix2 [cell $x2 $size]
        set iy2 [cell $y2 $size]
        for {set ix [cell $x1 $size]} {$ix <= $ix2} {incr ix} {
            for {set iy [cell $y1 $size]} {$iy <= $iy2} {incr iy} { dict lappend cells $ix,$iy $i }
        }
        incr i
    }
    return [dict create size $size extent [extent $rects] cells $cells]
}

# indices, ascending, of the rectangles in the cells that meet the box x1 y1 x2 y2; every
# rectangle that meets the box is among them
proc rules::near {grid x1 y1 x2 y2} {
    if {[dict get $grid extent] eq {}} { return {} }
    lassign [dict get $grid extent] ex1 ey1 ex2 ey2
    set x1 [expr {max($x1, $ex1)}]; set y1 [expr {max($y1, $ey1)}]
    set x2 [expr {min($x2, $ex2)}]; set y2 [expr {min($y2, $ey2)}]
    if {$x1 > $x2 || $y1 > $y2} { return {} }
    set size [dict get $grid size]
    set cells [dict get $grid cells]
    set found {}
    set ix2 [cell $x2 $size]
    set iy2 [cell $y2 $size]
    for {set ix [cell $x1 $size]} {$ix <= $ix2} {incr ix} {
        for {set iy [cell $y1 $size]} {$iy <= $iy2} {incr iy} {
            if {[dict exists $cells $ix,$iy]} { lappend found {*}[dict get $cells $ix,$iy] }
        }
    }
    return [lsort -integer -unique $found]
}

# ---- rectangle sets ----------------------------------------------------------

proc rules::overlaps {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}]
}

# a minus every rectangle of bs: a list of rectangles
proc rules::subtract {a bs} {
    set pieces [list $a]
    foreach b $bs {
        set next {}
        foreach p $pieces {
            if {![overlaps $p $b]} { lappend next $p; continue }
            lassign $p x1 y1 x2 y2
            lassign $b bx1 by1 bx2 by2
            if {$by1 > $y1} { lappend next [list $x1 $y1 $x2 $by1] }
            if {$by2 < $y2} { lappend next [list $x1 $by2 $x2 $y2] }
            set cy1 [expr {max($y1, $by1)}]
            set cy2 [expr {min($y2, $by2)}]
            if {$bx1 > $x1} { lappend next [list $x1 $cy1 $bx1 $cy2] }
            if {$bx2 < $x2} { lappend next [list $bx2 $cy1 $x2 $cy2] }
        }
        set pieces $next
    }
    return $pieces
}

proc rules::intersect {as bs size} {
    set grid [bucket $bs $size]
    set out {}
    foreach a $as {
        lassign $a ax1 ay1 ax2 ay2
        foreach i [near $grid $ax1 $ay1 $ax2 $ay2] {
            set b [lindex $bs $i]
            if {![overlaps $a $b]} { continue }
            lassign $b bx1 by1 bx2 by2
            lappend out [list [expr {max($ax1, $bx1)}] [expr {max($ay1, $by1)}] [expr {min($ax2, $bx2)}] [expr {min($ay2, $by2)}]]
        }
    }
    return $out
}

proc rules::minus {as bs size} {
    set grid [bucket $bs $size]
    set out {}
    foreach a $as {
        lassign $a x1 y1 x2 y2
        set overlapping {}
        foreach i [near $grid $x1 $y1 $x2 $y2] {
            set b [lindex $bs $i]
            if {[overlaps $a $b]} { lappend overlapping $b }
        }
        lappend out {*}[subtract $a $overlapping]
    }
    return $out
}

# join rectangles that abut with the same span, until none does
proc rules::join_abutting {rects} {
    set changed 1
    while {$changed} {
        set changed 0
        set rects [lsort -unique $rects]
        set n [llength $rects]

        # rectangles by edge: bottom and top keyed by x span, left and right by y span
        set edges {}
        set i 0
        foreach r $rects {
            lassign $r u1 v1 u2 v2
            dict lappend edges bottom,$u1,$u2,$v1 $i
            dict lappend edges top,$u1,$u2,$v2 $i
            dict lappend edges left,$v1,$v2,$u1 $i
            dict lappend edges right,$v1,$v2,$u2 $i
            incr i
        }

        # Each rectangle takes in later ones in list order, and its grown edges can meet
        # rectangles it did not meet before, so the next partner is the first unused one
        # after the last taken.
        set used [lrepeat $n 0]
        set out {}
        for {set i 0} {$i < $n} {incr i} {
            if {[lindex $used $i]} { continue }
            lassign [lindex $rects $i] x1 y1 x2 y2
            set j $i
            while 1 {
                set next $n
                foreach key [list bottom,$x1,$x2,$y2 top,$x1,$x2,$y1 left,$y1,$y2,$x2 right,$y1,$y2,$x1] {
                    if {![dict exists $edges $key]} { continue }
                    foreach k [dict get $edges $key] {
                        if {$k > $j && ![lindex $used $k]} { set next [expr {min($next, $k)}]; break }
                    }
                }
                if {$next == $n} { break }
                set j $next
                lassign [lindex $rects $j] u1 v1 u2 v2
                if {$x1 == $u1 && $x2 == $u2 && ($y2 == $v1 || $v2 == $y1)} {
                    set y1 [expr {min($y1, $v1)}]; set y2 [expr {max($y2, $v2)}]
                } else {
                    set x1 [expr {min($x1, $u1)}]; set x2 [expr {max($x2, $u2)}]
                }
                lset used $j 1; set changed 1
            }
            lappend out [list $x1 $y1 $x2 $y2]
        }
        set rects $out
    }
    return $rects
}

proc rules::point_rect_distance {x y r} {
    lassign $r x1 y1 x2 y2
    set dx [expr {$x < $x1 ? $x1 - $x : ($x > $x2 ? $x - $x2 : 0.0)}]
    set dy [expr {$y < $y1 ? $y1 - $y : ($y > $y2 ? $y - $y2 : 0.0)}]
    return [expr {hypot($dx, $dy)}]
}

# squared distances, DBU^2, from rectangle a to rectangle b: from the nearest point of a, and
# from the farthest
proc rules::rect_gaps2 {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set near_x [expr {max($bx1 - $ax2, $ax1 - $bx2, 0)}]
    set near_y [expr {max($by1 - $ay2, $ay1 - $by2, 0)}]
    set far_x [expr {max($bx1 - $ax1, $ax2 - $bx2, 0)}]
    set far_y [expr {max($by1 - $ay1, $ay2 - $by2, 0)}]
    return [list [expr {$near_x * $near_x + $near_y * $near_y}] [expr {$far_x * $far_x + $far_y * $far_y}]]
}

# ---- LU.b ----------------------------------------------------------------------

# {bound kept}: no point of box lies farther than sqrt(bound) from its nearest tie among ties,
# and that tie is always among kept
proc rules::near_ties {box ties} {
    set gaps [lmap t $ties { rect_gaps2 $box $t }]
    set bound Inf
    foreach g $gaps { set bound [expr {min($bound, [lindex $g 1])}] }
    set kept {}
    foreach t $ties g $gaps { if {[lindex $g 0] <= $bound} { lappend kept $t } }
    return [list $bound $kept]
}

# Returns {worst_um {x_um y_um}}: the farthest point of any N+ area in pwell from its nearest tie,
# sampled on a grid of lub_step um and at every corner; worst is -1 with no N+ area.
proc rules::lub {flat dbu_um} {
    variable layer
    variable lub_step
    variable lub_tile
    variable bucket_um
    set size [expr {max(1, int(round($bucket_um / $dbu_um)))}]
    set activ [dict get $flat $layer(activ)]
    set psd [dict get $flat $layer(psd)]
    set wells [concat [dict get $flat $layer(nwell)] [dict get $flat $layer(pwellblock)]]
    set nplus [minus [minus [minus $activ $psd $size] [dict get $flat $layer(nsdblock)] $size] $wells $size]
    set ties [minus [intersect $activ $psd $size] $wells $size]
    set grid [bucket $ties $size]
    set worst -1.0
    set worst2 -1
    set where {}
    set step [expr {max(1, int(round($lub_step / $dbu_um)))}]
    set tile [expr {max(1, int(round($lub_tile / $dbu_um)))}]
    foreach r $nplus {
        if {$worst == Inf} { break }
        lassign $r x1 y1 x2 y2

        # widen the search until one tie lies within reach of all of r
        set reach $size
        while 1 {
            set found [lmap i [near $grid [expr {$x1 - $reach}] [expr {$y1 - $reach}] [expr {$x2 + $reach}] [expr {$y2 + $reach}]] {
                lindex $ties $i
            }]
            lassign [near_ties $r $found] bound candidates
            if {$bound <= $reach * $reach || [llength $found] == [llength $ties]} { break }
            set reach [expr {$reach * 2}]
        }

        # Squared distances are whole DBU^2, so an area or tile bounded below worst2 cannot
        # reach the worst and is passed over.
        if {$bound < $worst2} { continue }

        # sample points in their usual order, each tried against its own tile's ties
        set xs [list $x2]
        for {set x $x1} {$x < $x2} {incr x $step} { lappend xs $x }
        set ysl [list $y2]
        for {set y $y1} {$y < $y2} {incr y $step} { lappend ysl $y }
        set txs [lmap x $xs { expr {($x - $x1) / $tile} }]
        set tys [lmap y $ysl { expr {($y - $y1) / $tile} }]
        set tiles {}
        foreach x $xs tx $txs {
            foreach y $ysl ty $tys {
                if {![dict exists $tiles $tx,$ty]} {
                    set box [list [expr {$x1 + $tx * $tile}] [expr {$y1 + $ty * $tile}] \
                        [expr {min($x1 + ($tx + 1) * $tile, $x2)}] [expr {min($y1 + ($ty + 1) * $tile, $y2)}]]
                    dict set tiles $tx,$ty [near_ties $box $candidates]
                }
                lassign [dict get $tiles $tx,$ty] bound nearby
                if {$bound < $worst2} { continue }
                set d Inf
                foreach t $nearby { set d [expr {min($d, [point_rect_distance $x $y $t])}] }
                if {$d > $worst} {
                    set worst $d
                    set where [list [expr {$x * $dbu_um}] [expr {$y * $dbu_um}]]
                    set worst2 Inf
                    foreach t $nearby { set worst2 [expr {min($worst2, [lindex [rect_gaps2 [list $x $y $x $y] $t] 0])}] }
                }
            }
        }
    }
    if {$worst == Inf} { return [list Inf $where] }
    return [list [expr {$worst < 0 ? -1.0 : $worst * $dbu_um}] $where]
}

# ---- wide-metal spacing ----------------------------------------------------------

# Every pair on one layer, one of them wide, facing over a run above the rule's, closer than its
# space. Returns {worst_margin_um violations}; worst is Inf when no pair is subject to a rule.
proc rules::wide_metal {flat dbu_um} {
    variable layer
    variable wide_rules
    variable bucket_um
    set size [expr {max(1, int(round($bucket_um / $dbu_um)))}]
    set worst Inf
    set violations {}
    set joined {}
    foreach rule $wide_rules {
        lassign $rule name wmin runmin space
        if {![dict exists $joined $name]} { dict set joined $name [join_abutting [dict get $flat $layer($name)]] }
        set rects [dict get $joined $name]
        set w [expr {$wmin / $dbu_um}]
        set run [expr {$runmin / $dbu_um}]
        set s [expr {$space / $dbu_um}]
        set wide {}
        set i 0
        foreach r $rects {
            lassign $r x1 y1 x2 y2
            if {min($x2 - $x1, $y2 - $y1) > $w} { lappend wide $i }
            incr i
        }
        if {![llength $wide]} { continue }
        set grid [bucket $rects $size]
        lassign [dict get $grid extent] ex1 ey1 ex2 ey2
        set span [expr {max($ex2 - $ex1, $ey2 - $ey1)}]

        # A facing neighbour shares part of the line's x or y span, so it is looked for in those
        # two bands alone. Start at the rule's space, which finds every violation, and widen
        # until a facing pair turns up within reach or the whole layer is in reach. Pairs met
        # again in a wider round change neither the worst margin nor the sorted violations.
        set reach $s
        while 1 {
            set nearest Inf
            foreach i $wide {
                lassign [lindex $rects $i] ax1 ay1 ax2 ay2
                set across [near $grid [expr {$ax1 - $reach}] $ay1 [expr {$ax2 + $reach}] $ay2]
                set along [near $grid $ax1 [expr {$ay1 - $reach}] $ax2 [expr {$ay2 + $reach}]]
                foreach j [lsort -integer -unique [concat $across $along]] {
                    if {$i == $j} { continue }
                    lassign [lindex $rects $j] bx1 by1 bx2 by2
                    set gx [expr {max($bx1 - $ax2, $ax1 - $bx2)}]
                    set gy [expr {max($by1 - $ay2, $ay1 - $by2)}]
                    if {$gx > 0 && $gy < 0} {
                        set gap $gx
                        set overlap [expr {min($ay2, $by2) - max($ay1, $by1)}]
                    } elseif {$gy > 0 && $gx < 0} {
                        set gap $gy
                        set overlap [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
                    } else {
                        continue
                    }
                    if {$overlap <= $run} { continue }
                    set nearest [expr {min($nearest, $gap)}]
                    set margin [expr {($gap - $s) * $dbu_um}]
                    if {$margin < $worst} { set worst $margin }
                    if {$gap < $s} {
                        lappend violations [format "%s: space %.3f um < %.3f um beside a line %.3f um wide over %.3f um at (%.3f, %.3f)" \
                            $name [expr {$gap * $dbu_um}] $space [expr {min($ax2 - $ax1, $ay2 - $ay1) * $dbu_um}] \
                            [expr {$overlap * $dbu_um}] [expr {$ax1 * $dbu_um}] [expr {$ay1 * $dbu_um}]]
                    }
                }
            }
            if {$nearest <= $reach || $reach >= $span} { break }
            set reach [expr {$reach * 4}]
        }
    }
    return [list $worst [lsort -unique $violations]]
}

# ---- one file ----------------------------------------------------------------

# Returns {lines failed}
proc rules::check_file {path} {
    variable layer
    variable lub_max
    set gds [gds::load $path]
    set dbu_um [dict get $gds dbu_um]
    set flat [flatten $gds [lmap k [array names layer] { set layer($k) }]]
    set block [file rootname [file tail $path]]
    set lines {}
    set failed 0

    lassign [lub $flat $dbu_um] worst where
    if {$worst < 0} {
        lappend lines "$block: LU.b: no N+ area outside a well"
    } else {
        lappend lines [format "%s_lub_worst_um = %.3f" $block $worst]
        if {$worst > $lub_max} {
            lappend lines [format "%s: LU.b: N+ at (%.3f, %.3f) lies %.3f um from the nearest substrate tie (at most %.1f)" \
                $block {*}$where $worst $lub_max]
            set failed 1
        }
    }

    lassign [wide_metal $flat $dbu_um] margin violations
    if {$margin == Inf} {
        lappend lines "$block: wide metal: no wide line faces another"
    } else {
        lappend lines [format "%s_widemetal_worst_um = %.3f" $block $margin]
    }
    foreach v $violations { lappend lines "$block: wide metal: $v"; set failed 1 }
    return [list $lines $failed]
}

# ---- main --------------------------------------------------------------------
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] == 0} {
        puts stderr "usage: tclsh meas/rules.tcl FILE.gds ?FILE.gds ...?"
        exit 2
    }
    set status 0
    foreach path $::argv {
        if {[catch {rules::check_file $path} result]} {
            puts stderr "rules: [lindex [split $result \n] 0]"
            exit 2
        }
        lassign $result lines failed
        foreach line $lines { puts $line }
        if {$failed} { set status 1 }
    }
    exit $status
}
