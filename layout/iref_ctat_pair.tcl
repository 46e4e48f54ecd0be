# ------------------------------------------------------------------
# iref_ctat_pair.tcl  interdigitated R2A and R2B strings
# ------------------------------------------------------------------

source [file dirname [info script]]/common.tcl
new_top iref_ctat_pair

# ------------------------------------------------------------------
# unit segments
# ------------------------------------------------------------------

set pitch   1.6
set units   64
set head_lo 16.795
set head_hi 17.085
set half    0.23
set track   {18.2 18.66}
set ring_y  19.6

set segment [unit_cell rppd w 0.5 l 33.4 bar 0 guard 0 vias 0]

# ABBA pattern, one dummy at each end
set last [expr {$units + 1}]
set kind(0) D
set kind($last) D
for {set k 1} {$k <= $units} {incr k} {
    set kind($k) [expr {[lsearch {0 3} [expr {($k - 1) % 4}]] >= 0 ? "A" : "B"}]
}
for {set k 0} {$k <= $last} {incr k} {
    place $segment R$k [expr {$k * $pitch}] 0
}

proc x_of {k} { return [expr {$k * $::pitch}] }

# ------------------------------------------------------------------
# series links
# ------------------------------------------------------------------

# side +1 is the top row of heads, -1 the bottom
proc head_link {k1 k2 side} {
    set y1 [expr {$side * $::head_lo}]
    set y2 [expr {$side * $::head_hi}]
    rect m1 [expr {[x_of $k1] - $::half}] [expr {min($y1, $y2)}] [expr {[x_of $k2] + $::half}] [expr {max($y1, $y2)}]
}

proc stub {k side yend} {
    set y1 [expr {$side * $::head_lo}]
    rect m1 [expr {[x_of $k] - $::half}] [expr {min($y1, $yend)}] [expr {[x_of $k] + $::half}] [expr {max($y1, $yend)}]
}

proc span_link {k1 k2 side} {
    set ya [expr {$side * [lindex $::track 0]}]
    set yb [expr {$side * [lindex $::track 1]}]
    stub $k1 $side $yb
    stub $k2 $side $yb
    rect m1 [expr {[x_of $k1] - $::half}] [expr {min($ya, $yb)}] [expr {[x_of $k2] + $::half}] [expr {max($ya, $yb)}]
}

# each string enters at the top of its first unit and alternates bottom, top
foreach string {A B} {
    set members {}
    for {set k 1} {$k <= $units} {incr k} {
        if {$kind($k) eq $string} { lappend members $k }
    }
    set side -1
    foreach k1 [lrange $members 0 end-1] k2 [lrange $members 1 end] {
        if {$k2 - $k1 == 1} { head_link $k1 $k2 $side } else { span_link $k1 $k2 $side }
        set side [expr {-$side}]
    }
    set first($string) [lindex $members 0]
    set final($string) [lindex $members end]
}

# ------------------------------------------------------------------
# terminals and substrate ring
# ------------------------------------------------------------------

set ring_x1 -1.6
set ring_x2 [expr {[x_of $last] + 1.6}]
ptap_ring $ring_x1 -$ring_y $ring_x2 $ring_y

foreach string {A B} {
    stub $final($string) 1 [expr {$ring_y + 0.5}]
}
foreach k [list 0 $last] {
    stub $k 1 [expr {$ring_y + 0.5}]
    stub $k -1 [expr {-$ring_y - 0.5}]
}
stub $first(A) 1 [lindex $track 1]
stub $first(B) 1 [lindex $track 1]

set xa [x_of $first(A)]
set xb [x_of $first(B)]
port_label VA m1 [expr {$xa - $half}] [lindex $track 0] [expr {$xa + $half}] [lindex $track 1]
port_label VB m1 [expr {$xb - $half}] [lindex $track 0] [expr {$xb + $half}] [lindex $track 1]
port_label VSS m1 $ring_x1 [expr {$ring_y + 0.3}] $ring_x2 [expr {$ring_y + 0.7}]

write_top iref_ctat_pair
quit -noprompt
