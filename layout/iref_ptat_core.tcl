# ------------------------------------------------------------------
# iref_ptat_core.tcl  npn array, R1, PMOS mirror and driver
# ------------------------------------------------------------------

source [file dirname [info script]]/common.tcl

# the kit's npn13G2 keeps its own layers only when read this way
gds readonly true
gds read $kit/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
new_top iref_ptat_core

set pitch 5.4
set pmos    [unit_cell sg13_hv_pmos w 4 l 4 nf 1 guard 1]
set nmos    [unit_cell sg13_hv_nmos w 4 l 4 nf 1 guard 1]
set segment [unit_cell rppd w 0.5 l 33.4 bar 0 guard 0 vias 0]

# ------------------------------------------------------------------
# buses
# ------------------------------------------------------------------

# VA and VB run between VSS shields, and only as far as their drops reach:
# coupling from PG and the copies' drains onto them stopped the power-up
# transient at ff (doc/failures.md, 34)
array set bus_y  {PGF 6.5 PG_GATE 5.5 VDDIO -5 PG -6 OTA_TAIL -7 IREF -8 ICAS -9 VSS -10 VSS2 -12 VSS3 -14}
array set bus_on {PGF m3  PG_GATE m3  VDDIO m4 PG m4 OTA_TAIL m4 IREF m4 ICAS m4 VSS m4 VSS2 m4 VSS3 m4}
set bus_x1 -6.0
set bus_x2 71.5
buses $bus_x1 $bus_x2

array set bus_y  {VA -11 VB -13}
array set bus_on {VA m4  VB m4}
array set bus_span {VA {13.6 41.4} VB {19.0 43.6}}
foreach net {VA VB} {
    lassign $bus_span($net) x1 x2
    rect m4 $x1 [expr {$bus_y($net) - 0.25}] $x2 [expr {$bus_y($net) + 0.25}]
}

# a drop to VSS that also ties the shields it passes
proc vss_drop {x y_from} {
    drop $x $y_from VSS
    foreach shield {VSS2 VSS3} {
        set y $::bus_y($shield)
        if {$y > min($y_from, $::bus_y(VSS)) && $y < max($y_from, $::bus_y(VSS))} {
            square via3 $x $y 0.2
        }
    }
}

# the driver's gate line runs under the driver only
set bus_y(MD_G) -20.0
set bus_on(MD_G) m3
rect m3 47.0 -20.25 $bus_x2 -19.75

# ------------------------------------------------------------------
# PMOS mirror, one common-centroid row
# ------------------------------------------------------------------

set mirror {DP MRa MP0a MAa MBa MT MC MBb MAb MP0b MRb DP}
array set drain_of {MP0 PG MA VA MB VB MT OTA_TAIL MR IREF MC ICAS DP VDDIO}
array set gate_of  {MP0 PG_GATE MA PG_GATE MB PG_GATE MT PG_GATE MR PGF MC PGF}

set k 0
foreach name $mirror {
    set x [expr {$k * $pitch}]
    set xp($k) $x
    place $pmos X$name $x 0
    regsub {[ab]$} $name {} unit
    drop [expr {$x - 2.19}] 0 $drain_of($unit)
    drop [expr {$x + 2.19}] 0 VDDIO
    if {$unit eq "DP"} {
        rect m2 [expr {$x + 1.8}] 1.9 [expr {$x + 2.29}] 2.365
    } else {
        drop $x 2.2 $gate_of($unit)
    }
    incr k
}
set last [expr {[llength $mirror] - 1}]
ring_tie [expr {$xp(0) - 3.3}] 0 -1 VDDIO
ring_tie [expr {$xp($last) + 3.3}] 0 1 VDDIO

# MP0 is diode-connected: its gate line joins the PG bus at the left end
set x_link -5.0
rect m2 [expr {$x_link - 0.1}] $bus_y(PG) [expr {$x_link + 0.1}] $bus_y(PG_GATE)
square via2 $x_link $bus_y(PG_GATE) 0.2
square via2 $x_link $bus_y(PG) 0.2
square via3 $x_link $bus_y(PG) 0.2

# ------------------------------------------------------------------
# NMOS driver, half a pitch off the mirror's drops
# ------------------------------------------------------------------

set driver {DN MD1 MD2 DN}
set y_driver -16.0
set k 0
foreach name $driver {
    set x [expr {(9 + $k) * $pitch + $pitch / 2.0}]
    set xn($k) $x
    place $nmos X$name $x $y_driver
    if {$name eq "DN"} {
        drop [expr {$x - 2.19}] $y_driver VSS
        rect m2 [expr {$x + 1.8}] [expr {$y_driver - 2.365}] [expr {$x + 2.29}] [expr {$y_driver - 1.9}]
    } else {
        drop [expr {$x - 2.19}] $y_driver PG
        drop $x [expr {$y_driver - 2.2}] MD_G
    }
    drop [expr {$x + 2.19}] $y_driver VSS
    incr k
}
ring_tie [expr {$xn(0) - 3.3}] $y_driver -1 VSS
ring_tie [expr {$xn(3) + 3.3}] $y_driver 1 VSS
foreach x [list [expr {$xn(0) - 3.3}] [expr {$xn(3) + 3.3}]] {
    foreach shield {VSS2 VSS3} { square via3 $x $bus_y($shield) 0.2 }
}

# ------------------------------------------------------------------
# npn array, 5 x 5 common centroid
# ------------------------------------------------------------------

# Q1 in the middle, the eight Q2 units around it, dummies on the rim
set npn_x  6.7
set npn_y  7.11
set row_0 -20.3
proc npn_xc {column} { return [expr {3.35 + $::npn_x * $column}] }
proc npn_yc {row}    { return [expr {$::row_0 - $::npn_y * $row}] }

# tracks on metal2 at these offsets from a cell's centre
array set track {VSS 1.5 Q2C 2.3 VA 3.05}

set q2 0
for {set row 0} {$row < 5} {incr row} {
    for {set column 0} {$column < 5} {incr column} {
        set x [npn_xc $column]
        set y [npn_yc $row]
        set ring [expr {max(abs($row - 2), abs($column - 2))}]
        if {$ring == 0} {
            set net VA
            set name XQ1
        } elseif {$ring == 1} {
            set net Q2C
            set name XQ2[string index abcdefgh $q2]
            incr q2
        } else {
            set net VSS
            set name XQD${row}${column}
        }
        place npn13G2 $name $x $y

        # collector to base on metal1, then out to the net's track
        rect m1 [expr {$x + 0.6}] [expr {$y - 1.26}] [expr {$x + 0.925}] [expr {$y + 1.25}]
        set xt [expr {$x + $track($net)}]
        rect m1 [expr {$x + 0.6}] [expr {$y + 1.01}] [expr {$xt + 0.2}] [expr {$y + 1.25}]
        square via1 $xt [expr {$y + 1.13}] 0.2

        # emitter pad (metal2) to the VSS track
        rect m2 [expr {$x + 0.9}] [expr {$y - 0.5}] [expr {$x + $track(VSS) + 0.2}] [expr {$y + 0.5}]
    }
}

# ------------------------------------------------------------------
# R1, four segments with end dummies, beside the array
# ------------------------------------------------------------------

set y_r1 [npn_yc 2]
set head_lo 16.795
set head_hi 17.085
set r1_x {36.8 38.4 40.0 41.6 43.2 44.8}
set k 0
foreach x $r1_x {
    place $segment XR1_$k $x $y_r1
    incr k
}

# VB enters at 43.2; the string ends at 38.4 on the Q2 collectors
res_link $y_r1 41.6 43.2 -1
res_link $y_r1 40.0 41.6 1
res_link $y_r1 38.4 40.0 -1

# ------------------------------------------------------------------
# substrate ring around the array and R1
# ------------------------------------------------------------------

set ring_top   -14.0
set ring_bot   [expr {[npn_yc 4] - 3.33 - 0.6}]
set ring_left  -0.6
set ring_right 46.05
ptap_ring $ring_left $ring_bot $ring_right $ring_top
foreach x {36.8 44.8} {
    res_stub $y_r1 $x 1 [expr {$ring_top + 0.5}]
    res_stub $y_r1 $x -1 [expr {$ring_bot - 0.5}]
}

# ring to the VSS bus, at columns clear of the mirror's drops
foreach x {10.8 27.0} {
    square via1 $x [expr {$ring_top + 0.5}] 0.2
    vss_drop $x [expr {$ring_top + 0.5}]
}

# ------------------------------------------------------------------
# array tracks and the nets above it
# ------------------------------------------------------------------

set y_q2c -15.5
set y_va  -14.7
for {set column 0} {$column < 5} {incr column} {
    set x [npn_xc $column]
    set xt [expr {$x + $track(VSS)}]
    rect m2 [expr {$xt - 0.2}] [expr {[npn_yc 4] - 0.5}] [expr {$xt + 0.2}] [expr {$ring_top + 0.7}]
    square via1 $xt [expr {$ring_top + 0.5}] 0.2
    if {$column >= 1 && $column <= 3} {
        set xt [expr {$x + $track(Q2C)}]
        rect m2 [expr {$xt - 0.2}] [expr {[npn_yc 3] + 0.93}] [expr {$xt + 0.2}] [expr {$y_q2c + 0.2}]
        square via2 $xt $y_q2c 0.2
    }
}
rect m3 [expr {[npn_xc 1] + $track(Q2C) - 0.2}] [expr {$y_q2c - 0.2}] 38.6 [expr {$y_q2c + 0.2}]

# R1 end on the Q2 collectors
res_stub $y_r1 38.4 1 [expr {$y_q2c + 0.2}]
square via1 38.4 $y_q2c 0.2
square via2 38.4 $y_q2c 0.2

# Q1 up to the VA bus, jogged to a column clear of the mirror's drops
set xt [expr {[npn_xc 2] + $track(VA)}]
rect m2 [expr {$xt - 0.2}] [expr {[npn_yc 2] + 0.93}] [expr {$xt + 0.2}] [expr {$y_va + 0.2}]
square via2 $xt $y_va 0.2
set x_va 21.6
rect m3 $xt [expr {$y_va - 0.2}] [expr {$x_va + 0.15}] [expr {$y_va + 0.2}]
rect m3 [expr {$x_va - 0.15}] [expr {$y_va - 0.2}] [expr {$x_va + 0.15}] $bus_y(VA)
square via3 $x_va $bus_y(VA) 0.2

# VB down to the far end of R1
set x_vb 43.2
set y_vb [expr {$ring_top - 2.6}]
rect m3 [expr {$x_vb - 0.15}] $y_vb [expr {$x_vb + 0.15}] $bus_y(VB)
square via3 $x_vb $bus_y(VB) 0.2
square via2 $x_vb $y_vb 0.2
square via1 $x_vb $y_vb 0.2
res_stub $y_r1 $x_vb 1 [expr {$y_vb + 0.2}]

# ------------------------------------------------------------------
# ports
# ------------------------------------------------------------------

foreach net {VDDIO PG VA VB OTA_TAIL IREF ICAS VSS MD_G PGF} {
    set y $bus_y($net)
    set x $bus_x1
    if {$net eq "MD_G"} { set x [expr {$xn(0) - 3.0}] }
    if {$net in {VA VB}} { set x [lindex $bus_span($net) 0] }
    port_label $net $bus_on($net) $x [expr {$y - 0.25}] [expr {$x + 1.0}] [expr {$y + 0.25}]
}

write_top iref_ptat_core
quit -noprompt
