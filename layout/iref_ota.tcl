# ------------------------------------------------------------------
# iref_ota.tcl  five-transistor OTA with its compensation cap
# ------------------------------------------------------------------

source [file dirname [info script]]/common.tcl
new_top iref_ota

# ------------------------------------------------------------------
# devices
# ------------------------------------------------------------------

# Each unit carries its own guard ring; at this pitch neighbouring rings
# coincide, so a row shares one well (PMOS) or one substrate tie (NMOS).
set pitch 5.4

# the pair's M1 and M2 are split in two halves of 5 um each
set pmos [unit_cell sg13_hv_pmos w 5 l 4 nf 1 guard 1]
set nmos [unit_cell sg13_hv_nmos w 4 l 4 nf 1 guard 1]
set cap  [unit_cell cap_cmim w 30 l 30]

set pair {DP M1a M2a M2b M1b DP}
set load {DN M3 M4 DN}
set y_pair 0
set y_load -12.0
# half a pitch off the pair, so that no metal3 drop of one row meets one of the other
set x_load [expr {($pitch * ([llength $pair] - [llength $load] + 1)) / 2.0}]

set k 0
foreach name $pair {
    set xp($k) [expr {$k * $pitch}]
    place $pmos X${name}_$k $xp($k) $y_pair
    incr k
}
set k 0
foreach name $load {
    set xn($k) [expr {$x_load + $k * $pitch}]
    place $nmos X${name}_$k $xn($k) $y_load
    incr k
}

# ------------------------------------------------------------------
# buses
# ------------------------------------------------------------------

# gate lines on metal3 fed by metal2, the rest on metal4 fed by metal3
set bus_x1 -5.0
set bus_x2 35.8
array set bus_y   {INN 7.0 INP 6.0 TAIL -5.0 D1 -6.0 OUT -7.0 VSS -8.0 D1G -16.0}
array set bus_on  {INN m3  INP m3  TAIL m4   D1 m4   OUT m4   VSS m4   D1G m3}
buses $bus_x1 $bus_x2

# ------------------------------------------------------------------
# input pair
# ------------------------------------------------------------------

# drain strip at x - 2.19, source strip at x + 2.19, gate bars top and bottom
set k 0
foreach name $pair {
    set x $xp($k)
    switch $name {
        M1a - M1b { set drain D1;   set gate INP }
        M2a - M2b { set drain OUT;  set gate INN }
        default   { set drain TAIL; set gate {} }
    }
    drop [expr {$x - 2.19}] $y_pair $drain
    drop [expr {$x + 2.19}] $y_pair TAIL
    if {$gate eq ""} {
        rect m2 [expr {$x + 1.8}] [expr {$y_pair + 2.4}] [expr {$x + 2.29}] [expr {$y_pair + 2.865}]
    } else {
        drop $x [expr {$y_pair + 2.7}] $gate
    }
    incr k
}
ring_tie [expr {$xp(0) - 3.3}] $y_pair -1 TAIL
ring_tie [expr {$xp(5) + 3.3}] $y_pair 1 TAIL

# ------------------------------------------------------------------
# load pair
# ------------------------------------------------------------------

set k 0
foreach name $load {
    set x $xn($k)
    switch $name {
        M3      { set drain D1;  set gate D1G }
        M4      { set drain OUT; set gate D1G }
        default { set drain VSS; set gate {} }
    }
    drop [expr {$x - 2.19}] $y_load $drain
    drop [expr {$x + 2.19}] $y_load VSS
    if {$gate eq ""} {
        rect m2 [expr {$x + 1.8}] [expr {$y_load - 2.365}] [expr {$x + 2.29}] [expr {$y_load - 1.9}]
    } else {
        drop $x [expr {$y_load - 2.2}] $gate
    }
    incr k
}
ring_tie [expr {$xn(0) - 3.3}] $y_load -1 VSS
ring_tie [expr {$xn(3) + 3.3}] $y_load 1 VSS

# gate line of the load to D1, at the left end
set x_link $xp(0)
rect m2 [expr {$x_link - 0.1}] $bus_y(D1G) [expr {$x_link + 0.1}] $bus_y(D1)
square via2 $x_link $bus_y(D1G) 0.2
square via2 $x_link $bus_y(D1) 0.2
square via3 $x_link $bus_y(D1) 0.2

# ------------------------------------------------------------------
# compensation cap, top plate on OUT
# ------------------------------------------------------------------

set x_cap 54.0
set y_cap -4.0
place $cap XCC $x_cap $y_cap

# OUT: metal4 bus up to TopMetal1, then onto the top plate
set y $bus_y(OUT)
rect via4 32.0 [expr {$y - 0.25}] 33.0 [expr {$y + 0.25}]
rect m5   31.5 [expr {$y - 0.8}] 33.5 [expr {$y + 0.8}]
rect via5 31.7 [expr {$y - 0.6}] 33.3 [expr {$y + 0.6}]
rect m6   31.3 [expr {$y - 1.0}] [expr {$x_cap - 14.0}] [expr {$y + 1.0}]

# VSS: metal4 bus up to the bottom plate on metal5, 1 um clear of OUT's pad
set y $bus_y(VSS)
rect via4 34.6 [expr {$y - 0.25}] 35.4 [expr {$y + 0.25}]
rect m5   34.5 [expr {$y - 0.4}] [expr {$x_cap - 15.0}] [expr {$y + 0.4}]

# ------------------------------------------------------------------
# ports
# ------------------------------------------------------------------

foreach net {INP INN TAIL OUT VSS} {
    set y $bus_y($net)
    port_label $net $bus_on($net) $bus_x1 [expr {$y - 0.25}] [expr {$bus_x1 + 1.0}] [expr {$y + 0.25}]
}

# VDDIO reaches no device of this block; its pin is a bare pad
rect m3 [expr {$bus_x1}] 8.5 [expr {$bus_x1 + 1.0}] 9.5
port_label VDDIO m3 $bus_x1 8.5 [expr {$bus_x1 + 1.0}] 9.5

write_top iref_ota
quit -noprompt
