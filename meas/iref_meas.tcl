# ----------------------------------------------------------------------------
# iref_meas.tcl  measurement procedures of the benches
# ----------------------------------------------------------------------------
# The measurement procedures behind the benches of saa_dualrange_iref.
#
# Units throughout: time in s, current in A, voltage in V, frequency in Hz.
# Every procedure raises a Tcl error with a one-line message on bad input (a missing file,
# a garbled table, a window or sweep that the data does not cover). A measurement that
# cannot run fails; none returns a guess.
#
# Tables come from ngspice `wrdata` with `set wr_singlescale` and `set wr_vecnames`: a header of
# column names, then one row of numbers a point. A complex vector is two adjacent columns of the
# same name (real, imaginary), stored here as NAME.re and NAME.im.

package require Tcl 8.6
package provide iref_meas 1.0

namespace eval iref_meas {
    namespace export read_table read_par read_par_rows col par interp avg_window min_max \
        window_points span_pct comp_pct worst settle settle_from excursion_pct phase_margin \
        in_window isnum rail_return recover last_fall first_rise
    # A number as written by ngspice or by hand: plain decimal or e-notation. nan, inf and
    # hexadecimal are refused (Tcl's own `string is double` would take them).
    variable numre {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    # Relative slack at the ends of a sweep or run: a 2.7 to 3.6 V sweep written with 11
    # digits may end at 3.5999999999 V. This is 1e-9 of the sweep, far below any step.
    variable edge_tol 1e-9
    # Started (design review R4): the start-up's kick latched off, kick = v(kon) - v(koff) below
    # kick_max, and VA above its sense, sense = v(va) - v(v3) above sense_min. main's band holds
    # the four-output mean, A, in each range.
    variable kick_max -1.0
    variable sense_min 0.0
    variable band {low {1.6e-6 2.4e-6} high {8.0e-6 12.0e-6}}
}

# ---------------------------------------------------------------------------------------
# Numbers and lists

proc iref_meas::isnum {s} {
    variable numre
    if {![regexp $numre $s]} { return 0 }
    # 1e999 passes the pattern but is infinite
    return [expr {abs(double($s)) < Inf}]
}

# A number for a message
proc iref_meas::g {x} {
    if {[string is double -strict $x]} { return [format %.6g $x] }
    return $x
}

# Raise an error unless every element of the list is a finite number.
proc iref_meas::check_list {what values {minlen 1}} {
    if {[llength $values] < $minlen} {
        error "$what: [llength $values] values, at least $minlen needed"
    }
    foreach v $values {
        if {![isnum $v]} { error "$what: '$v' is not a number" }
    }
}

proc iref_meas::check_num {what v} {
    if {![isnum $v]} { error "$what: '$v' is not a number" }
}

proc iref_meas::check_same_length {what args} {
    set n [llength [lindex $args 0]]
    foreach l $args {
        if {[llength $l] != $n} {
            error "$what: lists of unequal length ([llength $l] and $n)"
        }
    }
}

# 1 for a non-decreasing list, -1 for a non-increasing one; error if neither or constant.
proc iref_meas::direction {what xs} {
    set up 0
    set down 0
    set prev [lindex $xs 0]
    foreach x [lrange $xs 1 end] {
        if {$x > $prev} { set up 1 } elseif {$x < $prev} { set down 1 }
        set prev $x
    }
    if {$up && $down} { error "$what: the sweep is not monotonic" }
    if {$up} { return 1 }
    if {$down} { return -1 }
    if {[llength $xs] == 1} { return 1 }
    error "$what: the sweep does not move"
}

proc iref_meas::min_max {xs} {
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

# x brought inside [lo, hi] when it lies within the edge slack, else an error.
proc iref_meas::cover {what xs x} {
    variable edge_tol
    lassign [min_max $xs] lo hi
    set tol [expr {$edge_tol * max(abs($lo), abs($hi), $hi - $lo)}]
    if {$x < $lo - $tol || $x > $hi + $tol} {
        error "$what: [g $x] lies outside the data, which covers [g $lo] to [g $hi]"
    }
    return [expr {min(max(double($x), $lo), $hi)}]
}

# ---------------------------------------------------------------------------------------
# Files

proc iref_meas::slurp {path} {
    if {![file isfile $path]} { error "missing file $path" }
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# read_table path -> dict column -> list of numbers (a repeated name: name.re and name.im)
proc iref_meas::read_table {path} {
    set lines [split [slurp $path] \n]
    while {[llength $lines] && [string trim [lindex $lines end]] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    if {![llength $lines]} { error "empty table $path" }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {![llength $header]} { error "$path line 1: blank line where the header should be" }
    foreach name $header {
        if {[isnum $name] || [string tolower $name] in {nan -nan inf -inf}} {
            error "$path line 1: '$name' is a number, not a column name (write with set wr_vecnames)"
        }
    }
    # Column keys: a name written twice side by side is a complex pair.
    set keys {}
    set n [llength $header]
    for {set i 0} {$i < $n} {incr i} {
        set name [lindex $header $i]
        set count [llength [lsearch -all -exact $header $name]]
        if {$count == 1} {
            lappend keys $name
        } elseif {$count == 2 && [lindex $header $i+1] eq $name} {
            lappend keys $name.re $name.im
            incr i
        } else {
            error "$path line 1: column '$name' appears $count times, not as one adjacent pair"
        }
    }
    if {[llength [lsort -unique $keys]] != [llength $keys]} {
        error "$path line 1: column names collide once complex pairs are named .re and .im"
    }
    if {[llength $lines] < 2} { error "$path: a header without rows" }
    array set cols {}
    for {set j 0} {$j < $n} {incr j} { set cols($j) {} }
    set lineno 1
    foreach line [lrange $lines 1 end] {
        incr lineno
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            error "$path line $lineno: blank line inside the table (several sweeps in one file?)"
        }
        if {[llength $fields] != $n} {
            error "$path line $lineno: [llength $fields] fields, the header has $n"
        }
        set j 0
        foreach v $fields {
            if {![isnum $v]} {
                error "$path line $lineno: field [expr {$j + 1}] ([lindex $keys $j]) '$v' is not a number"
            }
            lappend cols($j) $v
            incr j
        }
    }
    set tab [dict create]
    set j 0
    foreach k $keys {
        dict set tab $k $cols($j)
        incr j
    }
    return $tab
}

# col table name where -> the column; an exact name first, else the one name that matches
# regardless of case (ngspice vector names are case-blind).
proc iref_meas::col {tab name {where table}} {
    if {[dict exists $tab $name]} { return [dict get $tab $name] }
    set hits {}
    foreach k [dict keys $tab] {
        if {[string equal -nocase $k $name]} { lappend hits $k }
    }
    if {[llength $hits] == 1} { return [dict get $tab [lindex $hits 0]] }
    error "missing column $name in $where (it has: [join [dict keys $tab] { }])"
}

# read_par path -> dict key -> value. Lines `key value`; blank lines and # comments ignored.
proc iref_meas::read_par {path} {
    set par [dict create]
    set lineno 0
    foreach line [split [slurp $path] \n] {
        incr lineno
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] eq "#"} { continue }
        set f [regexp -all -inline {\S+} $t]
        if {[llength $f] != 2} { error "$path line $lineno: expected 'key value', got '$t'" }
        lassign $f k v
        if {![isnum $v]} { error "$path line $lineno: value of $k '$v' is not a number" }
        if {[dict exists $par $k]} { error "$path line $lineno: key $k given twice" }
        dict set par $k $v
    }
    return $par
}

# read_par_rows path -> list of lines, each a list of fields (for par files with rows of
# several fields, such as the sequence bench's off and on lines).
proc iref_meas::read_par_rows {path} {
    set rows {}
    foreach line [split [slurp $path] \n] {
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] eq "#"} { continue }
        lappend rows [regexp -all -inline {\S+} $t]
    }
    return $rows
}

proc iref_meas::par {pars key {where par}} {
    if {![dict exists $pars $key]} { error "missing par key $key in $where" }
    return [dict get $pars $key]
}

# ---------------------------------------------------------------------------------------
# Measurements

# interp xs ys x -> y at x, linear; xs monotonic, either way.
proc iref_meas::interp {xs ys x} {
    check_list interp:xs $xs
    check_list interp:ys $ys
    check_same_length interp $xs $ys
    check_num interp:x $x
    set dir [direction interp $xs]
    set x [cover interp $xs $x]
    set n [llength $xs]
    if {$n == 1} { return [expr {double([lindex $ys 0])}] }
    for {set i 0} {$i < $n - 1} {incr i} {
        set x0 [lindex $xs $i]
        set x1 [lindex $xs $i+1]
        if {($dir > 0 && $x >= $x0 && $x <= $x1) || ($dir < 0 && $x <= $x0 && $x >= $x1)} {
            set y0 [lindex $ys $i]
            if {$x1 == $x0} { return [expr {double($y0)}] }
            set y1 [lindex $ys $i+1]
            return [expr {$y0 + ($x - $x0) / double($x1 - $x0) * ($y1 - $y0)}]
        }
    }
    error "interp: $x not bracketed"
}

# Checks shared by the time-window procedures: ts rising, [ta, tb] inside the run.
# Returns {ta tb} brought inside the data by the edge slack.
proc iref_meas::check_window {what ts ys ta tb} {
    check_list $what:ts $ts 2
    check_list $what:ys $ys 2
    check_same_length $what $ts $ys
    check_num $what:ta $ta
    check_num $what:tb $tb
    if {$ta >= $tb} { error "$what: window start $ta is not before its end $tb" }
    if {[direction $what $ts] < 0} { error "$what: time runs backwards" }
    return [list [cover $what $ts $ta] [cover $what $ts $tb]]
}

# avg_window ts ys ta tb -> trapezoid average of y over [ta, tb], ends interpolated.
proc iref_meas::avg_window {ts ys ta tb} {
    lassign [check_window avg_window $ts $ys $ta $tb] a b
    set area 0.0
    set n [llength $ts]
    for {set i 0} {$i < $n - 1} {incr i} {
        set t0 [lindex $ts $i]
        set t1 [lindex $ts $i+1]
        if {$t1 <= $a || $t0 >= $b || $t1 == $t0} { continue }
        set y0 [lindex $ys $i]
        set y1 [lindex $ys $i+1]
        set lo [expr {max($t0, $a)}]
        set hi [expr {min($t1, $b)}]
        set ylo [expr {$y0 + ($lo - $t0) / ($t1 - $t0) * ($y1 - $y0)}]
        set yhi [expr {$y0 + ($hi - $t0) / ($t1 - $t0) * ($y1 - $y0)}]
        set area [expr {$area + ($hi - $lo) * ($ylo + $yhi) / 2.0}]
    }
    return [expr {$area / ($b - $a)}]
}

# window_points ts ys ta tb -> list of {t y}: y at ta, every sample inside, y at tb.
proc iref_meas::window_points {ts ys ta tb} {
    lassign [check_window window_points $ts $ys $ta $tb] a b
    set pts [list [list $a [interp $ts $ys $a]]]
    foreach t $ts y $ys {
        if {$t > $a && $t < $b} { lappend pts [list $t $y] }
    }
    lappend pts [list $b [interp $ts $ys $b]]
    return $pts
}

# span_pct xs ys xref -> 100 (max y - min y) / |y(xref)|
proc iref_meas::span_pct {xs ys xref} {
    set yref [interp $xs $ys $xref]
    if {$yref == 0} { error "span_pct: y($xref) is 0" }
    lassign [min_max $ys] lo hi
    return [expr {100.0 * ($hi - $lo) / abs($yref)}]
}

# comp_pct vs is vref vlo vhi -> 100 max |i(v) - i(vref)| / |i(vref)| over vlo <= v <= vhi,
# the interpolated points at vlo and vhi included.
proc iref_meas::comp_pct {vs is vref vlo vhi} {
    check_list comp_pct:vs $vs 2
    check_list comp_pct:is $is 2
    check_same_length comp_pct $vs $is
    check_num comp_pct:vlo $vlo
    check_num comp_pct:vhi $vhi
    if {$vlo >= $vhi} { error "comp_pct: vlo $vlo is not below vhi $vhi" }
    direction comp_pct $vs
    set a [cover comp_pct $vs $vlo]
    set b [cover comp_pct $vs $vhi]
    set iref [interp $vs $is $vref]
    if {$iref == 0} { error "comp_pct: i($vref) is 0" }
    set vals [list [interp $vs $is $a] [interp $vs $is $b]]
    foreach v $vs i $is {
        if {$v >= $a && $v <= $b} { lappend vals $i }
    }
    set worst 0.0
    foreach i $vals {
        set worst [expr {max($worst, abs($i - $iref))}]
    }
    return [expr {100.0 * $worst / abs($iref)}]
}

# worst values -> the largest
proc iref_meas::worst {values} {
    check_list worst $values
    return [tcl::mathfunc::max {*}$values]
}

# settle ts rail ys vdd band_pct tfa tfb -> settling time in s (design review DR7).
# t0: the rail first reaches min(2.7, vdd) - 1 mV. Final value: the average over [tfa, tfb].
# Settle: the last crossing back into the band minus t0, never below 0.
proc iref_meas::settle {ts rail ys vdd band_pct tfa tfb} {
    check_list settle:ts $ts 2
    check_list settle:rail $rail 2
    check_list settle:y $ys 2
    check_same_length settle $ts $rail $ys
    check_num settle:vdd $vdd
    check_num settle:band_pct $band_pct
    if {$band_pct <= 0} { error "settle: band_pct $band_pct is not positive" }
    if {[direction settle $ts] < 0} { error "settle: time runs backwards" }
    set vth [expr {min(2.7, double($vdd)) - 1e-3}]
    set t0 ""
    set n [llength $ts]
    for {set i 0} {$i < $n} {incr i} {
        set r [lindex $rail $i]
        if {$r >= $vth} {
            if {$i == 0} {
                set t0 [lindex $ts 0]
            } else {
                set ra [lindex $rail $i-1]
                set ta [lindex $ts $i-1]
                set tb [lindex $ts $i]
                set t0 [expr {$ta + ($vth - $ra) / ($r - $ra) * ($tb - $ta)}]
            }
            break
        }
    }
    if {$t0 eq ""} {
        error "settle: rail never reaches [g $vth] V (highest [g [tcl::mathfunc::max {*}$rail]] V)"
    }
    set yf [avg_window $ts $ys $tfa $tfb]
    if {$yf == 0} { error "settle: the final value is 0, a relative band is undefined" }
    set band [expr {$band_pct / 100.0 * abs($yf)}]
    if {abs([lindex $ys end] - $yf) > $band} {
        error "settle: never settles (last sample [g [lindex $ys end]] is outside [g $band_pct]% of the final [g $yf])"
    }
    set k -1
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        if {abs([lindex $ys $i] - $yf) > $band} { set k $i; break }
    }
    if {$k < 0} { return 0.0 }
    set yk [lindex $ys $k]
    set yk1 [lindex $ys $k+1]
    set level [expr {$yk > $yf ? $yf + $band : $yf - $band}]
    set tk [lindex $ts $k]
    set tk1 [lindex $ts $k+1]
    set texit [expr {$tk + ($level - $yk) / ($yk1 - $yk) * ($tk1 - $tk)}]
    return [expr {max(0.0, $texit - $t0)}]
}

# settle_from ts ys t0 yref band_pct tb -> time in s from t0 to the last exit of y from
# band_pct of yref over [t0, tb], never below 0. y at tb outside the band is "never settles".
proc iref_meas::settle_from {ts ys t0 yref band_pct tb} {
    lassign [check_window settle_from $ts $ys $t0 $tb] a b
    check_num settle_from:yref $yref
    check_num settle_from:band_pct $band_pct
    if {$band_pct <= 0} { error "settle_from: band_pct $band_pct is not positive" }
    if {$yref == 0} { error "settle_from: the reference value is 0, a relative band is undefined" }
    set band [expr {$band_pct / 100.0 * abs($yref)}]
    set pts [window_points $ts $ys $a $b]
    if {abs([lindex $pts end 1] - $yref) > $band} {
        error "settle_from: never settles ([g [lindex $pts end 1]] at [g $b] s is outside [g $band_pct]% of [g $yref])"
    }
    for {set i [expr {[llength $pts] - 2}]} {$i >= 0} {incr i -1} {
        lassign [lindex $pts $i] tk yk
        if {abs($yk - $yref) > $band} {
            lassign [lindex $pts $i+1] tk1 yk1
            set level [expr {$yk > $yref ? $yref + $band : $yref - $band}]
            set texit [expr {$tk + ($level - $yk) / ($yk1 - $yk) * ($tk1 - $tk)}]
            return [expr {max(0.0, $texit - $a)}]
        }
    }
    return 0.0
}

# excursion_pct ts ys ta tb lo hi -> how far y leaves [lo, hi] over [ta, tb], in % of the
# bound it crosses: 100 max(0, (y - hi) / hi, (lo - y) / lo); lo and hi positive.
proc iref_meas::excursion_pct {ts ys ta tb lo hi} {
    check_num excursion_pct:lo $lo
    check_num excursion_pct:hi $hi
    if {$lo <= 0 || $hi < $lo} { error "excursion_pct: bounds $lo..$hi are not 0 < lo <= hi" }
    set worst 0.0
    foreach p [window_points $ts $ys $ta $tb] {
        set y [lindex $p 1]
        set worst [expr {max($worst, ($y - $hi) / $hi, ($lo - $y) / $lo)}]
    }
    return [expr {100.0 * $worst}]
}

# phase_margin fs tre tim -> dict pm_deg gm_db ugf_hz for the loop gain T = tre + j tim,
# taken with the sign of negative feedback (T(0) large, real and positive).
# Positive feedback at DC (phase near +-180 at the lowest frequency) is an error, not a margin.
proc iref_meas::phase_margin {fs tre tim} {
    check_list phase_margin:f $fs 2
    check_list phase_margin:re $tre 2
    check_list phase_margin:im $tim 2
    check_same_length phase_margin $fs $tre $tim
    set prev ""
    foreach f $fs {
        if {$f <= 0} { error "phase_margin: frequency $f is not positive" }
        if {$prev ne "" && $f <= $prev} { error "phase_margin: frequencies do not rise" }
        set prev $f
    }
    set pi [expr {acos(-1.0)}]
    set db {}
    set ph {}
    set lf {}
    foreach f $fs re $tre im $tim {
        set m [expr {hypot($re, $im)}]
        if {$m == 0} { error "phase_margin: T is 0 at $f Hz" }
        lappend db [expr {20.0 * log10($m)}]
        lappend lf [expr {log10($f)}]
        set raw [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$raw <= -180.0} { set raw [expr {$raw + 360.0}] }
        if {![llength $ph]} {
            lappend ph $raw
        } else {
            set p [lindex $ph end]
            lappend ph [expr {$raw + 360.0 * round(($p - $raw) / 360.0)}]
        }
    }
    if {[lindex $db 0] < 0} {
        error "phase_margin: |T| at the lowest frequency ([g [lindex $fs 0]] Hz) is below 1"
    }
    set ph0 [lindex $ph 0]
    if {abs($ph0) > 90.0} {
        error "phase_margin: phase at the lowest frequency is [g $ph0] deg, not near 0: positive feedback at DC, or the sweep starts above the loop's DC region"
    }
    set n [llength $fs]
    set pm ""
    set ugf ""
    for {set i 0} {$i < $n - 1} {incr i} {
        set a [lindex $db $i]
        set b [lindex $db $i+1]
        if {($a >= 0) != ($b >= 0)} {
            set u [expr {$a / ($a - $b)}]
            set l [expr {[lindex $lf $i] + $u * ([lindex $lf $i+1] - [lindex $lf $i])}]
            set p [expr {[lindex $ph $i] + $u * ([lindex $ph $i+1] - [lindex $ph $i])}]
            set m [expr {180.0 + $p}]
            if {$pm eq "" || $m < $pm} {
                set pm $m
                set ugf [expr {pow(10.0, $l)}]
            }
        }
    }
    if {$pm eq ""} {
        error "phase_margin: |T| never crosses 1 ([g [lindex $db end]] dB at [g [lindex $fs end]] Hz)"
    }
    set gm none
    for {set i 0} {$i < $n - 1} {incr i} {
        set a [lindex $ph $i]
        set b [lindex $ph $i+1]
        if {$a > -180.0 && $b <= -180.0} {
            set u [expr {(-180.0 - $a) / ($b - $a)}]
            set d [expr {[lindex $db $i] + $u * ([lindex $db $i+1] - [lindex $db $i])}]
            set gm [expr {-$d}]
            break
        }
    }
    return [dict create pm_deg $pm gm_db $gm ugf_hz $ugf]
}

# in_window values lo hi -> 1 if every value lies in [lo, hi], else 0
proc iref_meas::in_window {values lo hi} {
    check_list in_window $values
    check_num in_window:lo $lo
    check_num in_window:hi $hi
    foreach v $values {
        if {$v < $lo || $v > $hi} { return 0 }
    }
    return 1
}

# ---------------------------------------------------------------------------------------
# Rail dips and the loop-open sweep

# rail_return ts rail vdd ta tc -> the time in [ta, tc] at which the rail, having fallen below
# min(2.7, vdd) - 1 mV, first reaches it again.
proc iref_meas::rail_return {ts rail vdd ta tc} {
    check_window rail_return $ts $rail $ta $tc
    check_num rail_return:vdd $vdd
    set vth [expr {min(2.7, double($vdd)) - 1e-3}]
    set low 0
    set n [llength $ts]
    for {set i 0} {$i < $n} {incr i} {
        set t [lindex $ts $i]
        if {$t < $ta} { continue }
        if {$t > $tc} { break }
        set r [lindex $rail $i]
        if {!$low} {
            if {$r < $vth} { set low 1 }
            continue
        }
        if {$r >= $vth} {
            set ra [lindex $rail $i-1]
            set t1 [lindex $ts $i-1]
            return [expr {$t1 + ($vth - $ra) / double($r - $ra) * ($t - $t1)}]
        }
    }
    if {!$low} { error "rail_return: the rail does not fall below [g $vth] V in [g $ta]..[g $tc] s" }
    error "rail_return: the rail does not return to [g $vth] V by [g $tc] s"
}

# recover ts rail ys vdd band_pct tw ta tc -> dict back_s peak ref for one dip that starts at ta.
# ref: the average over [ta - tw, ta]. back_s: from the rail's return (rail_return) to the last
# exit from ref +- band_pct, never below 0; an output still outside at tc is an error.
# peak: the largest y over [ta, tc].
proc iref_meas::recover {ts rail ys vdd band_pct tw ta tc} {
    check_list recover:y $ys 2
    check_same_length recover $ts $rail $ys
    check_num recover:band_pct $band_pct
    check_num recover:tw $tw
    if {$band_pct <= 0} { error "recover: band_pct $band_pct is not positive" }
    if {$tw <= 0} { error "recover: reference window $tw is not positive" }
    set ref [avg_window $ts $ys [expr {$ta - $tw}] $ta]
    if {$ref == 0} { error "recover: the value before the dip is 0, a relative band is undefined" }
    set t0 [rail_return $ts $rail $vdd $ta $tc]
    set band [expr {$band_pct / 100.0 * abs($ref)}]
    set pts [window_points $ts $ys $t0 $tc]
    if {abs([lindex $pts end 1] - $ref) > $band} {
        error "recover: never back (at [g $tc] s [g [lindex $pts end 1]] is outside [g $band_pct]% of [g $ref])"
    }
    set back 0.0
    for {set i [expr {[llength $pts] - 2}]} {$i >= 0} {incr i -1} {
        lassign [lindex $pts $i] tk yk
        if {abs($yk - $ref) > $band} {
            lassign [lindex $pts $i+1] tk1 yk1
            set level [expr {$yk > $ref ? $ref + $band : $ref - $band}]
            set texit [expr {$tk + ($level - $yk) / double($yk1 - $yk) * ($tk1 - $tk)}]
            set back [expr {max(0.0, $texit - $t0)}]
            break
        }
    }
    set peak [tcl::mathfunc::max {*}[lmap p [window_points $ts $ys $ta $tc] {lindex $p 1}]]
    return [dict create back_s $back peak $peak ref $ref]
}

# last_fall ts ys level ?ta? -> the last time at or after ta at which y falls from above level
# to level or below, interpolated; an error if it never does.
proc iref_meas::last_fall {ts ys level {ta ""}} {
    check_list last_fall:ts $ts 2
    check_list last_fall:ys $ys 2
    check_same_length last_fall $ts $ys
    check_num last_fall:level $level
    if {[direction last_fall $ts] < 0} { error "last_fall: time runs backwards" }
    if {$ta eq ""} { set ta [lindex $ts 0] }
    for {set i [expr {[llength $ts] - 1}]} {$i > 0} {incr i -1} {
        set t0 [lindex $ts $i-1]
        if {$t0 < $ta} { break }
        set y0 [lindex $ys $i-1]
        set y1 [lindex $ys $i]
        if {$y0 > $level && $y1 <= $level} {
            set t1 [lindex $ts $i]
            return [expr {$t0 + ($level - $y0) / double($y1 - $y0) * ($t1 - $t0)}]
        }
    }
    error "last_fall: never falls through [g $level]"
}

# first_rise ts ys level ?ta? -> the first time at or after ta at which y rises from below level
# to level or above, interpolated; an error if it never does.
proc iref_meas::first_rise {ts ys level {ta ""}} {
    check_list first_rise:ts $ts 2
    check_list first_rise:ys $ys 2
    check_same_length first_rise $ts $ys
    check_num first_rise:level $level
    if {[direction first_rise $ts] < 0} { error "first_rise: time runs backwards" }
    if {$ta eq ""} { set ta [lindex $ts 0] }
    set n [llength $ts]
    for {set i 1} {$i < $n} {incr i} {
        set t0 [lindex $ts $i-1]
        if {$t0 < $ta} { continue }
        set y0 [lindex $ys $i-1]
        set y1 [lindex $ys $i]
        if {$y0 < $level && $y1 >= $level} {
            set t1 [lindex $ts $i]
            return [expr {$t0 + ($level - $y0) / double($y1 - $y0) * ($t1 - $t0)}]
        }
    }
    error "first_rise: never rises through [g $level]"
}
