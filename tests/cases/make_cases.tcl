# ----------------------------------------------------------------------------
# make_cases.tcl  test inputs of the measurement
# ----------------------------------------------------------------------------
# Writes the test inputs of tests/test_meas.tcl, one folder a case.
#
#   tclsh tests/cases/make_cases.tcl ?DIR?      (DIR defaults to this script's folder)
#
# Every table and par file under tests/cases/ is written by this script (see README.md there);
# the tests also write a fresh copy into a scratch folder and compare it with the committed one.
# Tables are written as ngspice wrdata writes them with set wr_singlescale and set wr_vecnames:
# a header of names, then rows in '% .10e' fields with a trailing blank.
# Each case's known answer is in tests/test_meas.tcl, worked out beside the check.

set root [expr {[llength $argv] ? [lindex $argv 0] : [file dirname [file normalize [info script]]]}]
set pi [expr {acos(-1.0)}]

proc header_line {names} {
    set s " "
    foreach n $names { append s [format "%-17s " $n] }
    return $s
}

proc row_line {values} {
    set s ""
    foreach v $values { append s [format "% .10e " $v] }
    return $s
}

# write_table case file names rows
proc write_table {case file names rows} {
    file mkdir [file join $::root $case]
    set f [open [file join $::root $case $file] w]
    puts $f [header_line $names]
    foreach r $rows { puts $f [row_line $r] }
    close $f
}

# write_par case file lines (each line a string)
proc write_par {case file lines} {
    file mkdir [file join $::root $case]
    set f [open [file join $::root $case $file] w]
    puts $f "# written by tests/cases/make_cases.tcl"
    foreach l $lines { puts $f $l }
    close $f
}

proc write_raw {case file text} {
    file mkdir [file join $::root $case]
    set f [open [file join $::root $case $file] w]
    puts -nonewline $f $text
    close $f
}

proc read_raw {case file} {
    set f [open [file join $::root $case $file] r]
    set t [read $f]
    close $f
    return $t
}

proc copy_case {from to {rename {}}} {
    file mkdir [file join $::root $to]
    foreach p [glob -directory [file join $::root $from] *] {
        set tail [file tail $p]
        if {[dict exists $rename $tail]} { set tail [dict get $rename $tail] }
        file copy -force $p [file join $::root $to $tail]
    }
}

# ---------------------------------------------------------------------------------------
# main: a transient in 0.2 us steps, in four states. 0 to 2 us nothing; low range 2 to 12 us; high range 12 to
# 22 us (1 us ramp from 12 us); EN low from 22 us (1 us ramp). Windows: low 4..10 us,
# high 14..20 us, off 26..38 us, each clear of the ramps.
#   low:  iout0 ramps 2.0 -> 2.2 uA over 4..10 us (average 2.1), iout1..3 = 2.0, 1.9, 2.04 uA
#         mean 2.01 uA; vout 0.9 1.0 1.1 1.2 V
#   high: 10.0 10.2 9.8 10.1 uA, mean 10.025 uA; vout 0.8 0.95 1.3 1.4 V
#   off:  1 2 3 -0.5 nA, sum 5.5 nA; vout 1.7 V (outside the window: the off state is not checked)
#   kick: -3.3 V (latched off) and sense 40 mV (VA above V3) in the low and high states;
#         3.3 V and -0.5 V otherwise (design review R4)
# Options: vout2_high (vout2 in the high state), spike (vout3 at the sample t = 7 us),
# sense_low and kick_low (in the low state), low_scale (every low-state current times it).

proc main_rows {args} {
    array set o {vout2_high 1.3 spike "" sense_low 0.04 kick_low -3.3 low_scale 1.0}
    array set o $args
    set lowI [lmap i {2.0e-6 2.0e-6 1.9e-6 2.04e-6} { expr {$i * $o(low_scale)} }]
    set highI {10.0e-6 10.2e-6 9.8e-6 10.1e-6}
    set offI {1e-9 2e-9 3e-9 -0.5e-9}
    set lowV {0.9 1.0 1.1 1.2}
    set highV [list 0.8 0.95 $o(vout2_high) 1.4]
    set rows {}
    for {set k 0} {$k <= 200} {incr k} {
        set t [expr {$k * 0.2e-6}]
        set us [expr {$k * 0.2}]
        if {$k < 10} {
            set i {0 0 0 0}; set v {1.7 1.7 1.7 1.7}; set st {3.3 -0.5}
        } elseif {$k < 60} {
            set i $lowI
            lset i 0 [expr {(2.0e-6 + 0.2e-6 * ($us - 4.0) / 6.0) * $o(low_scale)}]
            set v $lowV; set st [list $o(kick_low) $o(sense_low)]
            if {$k == 35 && $o(spike) ne ""} { lset v 3 $o(spike) }
        } elseif {$k < 110} {
            # 12..13 us ramp from the low to the high values
            set x [expr {min(1.0, ($us - 12.0) / 1.0)}]
            set i {}; set v {}
            foreach a $lowI b $highI va0 $lowV vb $highV {
                lappend i [expr {$a + $x * ($b - $a)}]
                lappend v [expr {$va0 + $x * ($vb - $va0)}]
            }
            set st {-3.3 0.04}
        } else {
            set x [expr {min(1.0, ($us - 22.0) / 1.0)}]
            set i {}; set v {}
            foreach a $highI b $offI vb $highV {
                lappend i [expr {$a + $x * ($b - $a)}]
                lappend v [expr {$vb + $x * (1.7 - $vb)}]
            }
            set st [expr {$x < 1.0 ? {-3.3 0.04} : {3.3 -0.5}}]
        }
        lappend rows [concat [list $t] $i $v $st]
    }
    return $rows
}

set main_cols {time iout0 iout1 iout2 iout3 vout0 vout1 vout2 vout3 kick sense}
set main_par {
    "t_low_a 4e-6" "t_low_b 10e-6" "t_high_a 14e-6" "t_high_b 20e-6"
    "t_off_a 26e-6" "t_off_b 38e-6" "win_lo 0.6" "win_hi 1.5"
}

write_table main_ok main.txt $main_cols [main_rows]
write_par main_ok main.par $main_par

write_table main_window main.txt $main_cols [main_rows vout2_high 1.62]
write_par main_window main.par $main_par

write_table main_spike main.txt $main_cols [main_rows spike 1.55]
write_par main_spike main.par $main_par

# the stalled core of design review R4: VA = VB = 0.506 V, below V3 (0.526 V), 0.849 uA an output,
# the kick latched off: no ilow_ua
write_table main_stalled main.txt $main_cols [main_rows sense_low -0.02 low_scale [expr {0.849 / 2.0}]]
write_par main_stalled main.par $main_par
# the kick still on in the low state: no ilow_ua
write_table main_kickon main.txt $main_cols [main_rows kick_low 3.3]
write_par main_kickon main.par $main_par

# Broken inputs, each main_ok with one fault.
set good [read_raw main_ok main.txt]
set lines [split [string trimright $good \n] \n]

# garble lineno field text: the main_ok table with one field of one line replaced
proc garble {lines lineno field text} {
    set f [regexp -all -inline {\S+} [lindex $lines $lineno-1]]
    if {$text eq ""} {
        set f [lrange $f 0 end-1]
    } else {
        lset f $field $text
    }
    return [join [lreplace $lines $lineno-1 $lineno-1 " [join $f {  }] "] \n]\n
}
# text in a number field (line 50, iout1)
write_raw main_garbled main.txt [garble $lines 50 2 abc]
write_par main_garbled main.par $main_par
# a row one field short (line 11)
write_raw main_short main.txt [garble $lines 11 0 ""]
write_par main_short main.par $main_par
# nan in a field (ngspice writes it for a failed expression), line 21
write_raw main_nan main.txt [garble $lines 21 2 nan]
write_par main_nan main.par $main_par
# inf in a field, line 21
write_raw main_inf main.txt [garble $lines 21 2 inf]
write_par main_inf main.par $main_par

# a par key missing (t_off_b)
write_table main_nopar main.txt $main_cols [main_rows]
write_par main_nopar main.par [lsearch -all -inline -not $main_par t_off_b*]

# a par value that is not a number
write_table main_badpar main.txt $main_cols [main_rows]
write_par main_badpar main.par [lreplace $main_par 0 0 "t_low_a 4u"]

# the table missing (only the par file)
write_par main_nofile main.par $main_par

# the par file missing
write_table main_noparfile main.txt $main_cols [main_rows]

# a header without rows
write_raw main_headeronly main.txt [lindex $lines 0]\n
write_par main_headeronly main.par $main_par

# an empty table
write_raw main_empty main.txt ""
write_par main_empty main.par $main_par

# a column missing (vout3)
set rows {}
foreach r [main_rows] { lappend rows [concat [lrange $r 0 end-3] [lrange $r end-1 end]] }
write_table main_nocol main.txt {time iout0 iout1 iout2 iout3 vout0 vout1 vout2 kick sense} $rows
write_par main_nocol main.par $main_par

# the off window runs past the end of the data (40 us)
write_table main_uncovered main.txt $main_cols [main_rows]
write_par main_uncovered main.par [lreplace $main_par 5 5 "t_off_b 50e-6"]

# ratio: the main_ok table; (10.0 + 10.2 + 9.8 + 10.1) / (2.1 + 2.0 + 1.9 + 2.04) = 40.1 / 8.04
write_table ratio_ok ratio.txt $main_cols [main_rows]
write_par ratio_ok ratio.par [concat [lrange $main_par 0 3] [lrange $main_par 6 end]]
write_table ratio_window ratio.txt $main_cols [main_rows vout2_high 1.62]
write_par ratio_window ratio.par [concat [lrange $main_par 0 3] [lrange $main_par 6 end]]
# a started core whose low range runs at 1.3 times (mean 2.613 uA), beyond main's band: no ratio
write_table ratio_band ratio.txt $main_cols [main_rows low_scale 1.3]
write_par ratio_band ratio.par [concat [lrange $main_par 0 3] [lrange $main_par 6 end]]

# ---------------------------------------------------------------------------------------
# quiescent: 0..20 us; irail ramps 20 -> 30 uA over the window 5..15 us (average 25 uA);
# vout 1.0 1.1 1.2 1.3 V; started.
set rows {}
for {set k 0} {$k <= 100} {incr k} {
    set us [expr {$k * 0.2}]
    set ir [expr {20e-6 + 10e-6 * ($us - 5.0) / 10.0}]
    lappend rows [list [expr {$k * 0.2e-6}] $ir 10e-6 10e-6 10e-6 10e-6 1.0 1.1 1.2 1.3 -3.3 0.04]
}
write_table quiescent_ok quiescent.txt {time irail iout0 iout1 iout2 iout3 vout0 vout1 vout2 vout3 kick sense} $rows
write_par quiescent_ok quiescent.par {"t_a 5e-6" "t_b 15e-6" "win_lo 0.6" "win_hi 1.5"}

# ---------------------------------------------------------------------------------------
# mismatch: low range to 10 us, high from 10 us (0.1 us steps to 20 us).
#   low:  2.02 1.98 2.05 1.95 uA, mean 2.0 uA, deviations +1 -1 +2.5 -2.5 %
#   high: ratios 5.05 4.95 5.2 4.9 (+1 -1 +4 -2 %), 10.201 9.801 10.66 9.555 uA; the sums' ratio
#         40.217 / 8 = 5.027125 (+0.5425 %)
#   mismatch_highband: the high range at 13 uA each, outside main's band: no ratio figures
#   mismatch_nohigh: no t_high_b: fails
proc mismatch_rows {high} {
    set rows {}
    for {set k 0} {$k <= 200} {incr k} {
        set i [expr {$k <= 100 ? {2.02e-6 1.98e-6 2.05e-6 1.95e-6} : $high}]
        lappend rows [concat [list [expr {$k * 0.1e-6}]] $i {1.0 1.0 1.0 1.0 -3.3 0.04}]
    }
    return $rows
}
set mm_par {"t_a 2e-6" "t_b 9e-6" "t_high_a 12e-6" "t_high_b 19e-6" "win_lo 0.6" "win_hi 1.5"}
write_table mismatch_ok mismatch.txt $main_cols [mismatch_rows {10.201e-6 9.801e-6 10.66e-6 9.555e-6}]
write_par mismatch_ok mismatch.par $mm_par
write_table mismatch_highband mismatch.txt $main_cols [mismatch_rows {13e-6 13e-6 13e-6 13e-6}]
write_par mismatch_highband mismatch.par $mm_par
write_table mismatch_nohigh mismatch.txt $main_cols [mismatch_rows {10.201e-6 9.801e-6 10.66e-6 9.555e-6}]
write_par mismatch_nohigh mismatch.par [lreplace $mm_par 3 3]

# ---------------------------------------------------------------------------------------
# drift: -40..125 C in 5 C steps.
#   low:  mean 2 uA (1 + 2e-4 (T - 27)): span 2e-4 * 165 = 3.3 %, I(27) = 2 uA
#   high: mean 10 uA (1 + 1e-6 (T - 60)^2): max at -40 (1.01), min at 60 (1.0); I(27) by
#         interpolation between 25 C (1.001225) and 30 C (1.0009): 1.001095; span 1 / 1.001095 %
#   outputs spread +1 -1 +2 -2 % about the mean; vl 1.0 V, vh 1.2 V; kick -3.3 V, sense 40 mV
#   (sense_cold at -40 C in the low range); bp 0 V in both reading windows, bp_max 0.27 V,
#   but for the {temp volts} pairs of bp_low and bp_high.
proc drift_rows {args} {
    array set o {sense_cold 0.04 reverse 0 bp_low {} bp_high {}}
    array set o $args
    set rows {}
    for {set T -40} {$T <= 125} {incr T 5} {
        set lo [expr {2e-6 * (1 + 2e-4 * ($T - 27))}]
        set hi [expr {10e-6 * (1 + 1e-6 * ($T - 60) ** 2)}]
        set r [list $T]
        foreach e {0.01 -0.01 0.02 -0.02} { lappend r [expr {$lo * (1 + $e)}] }
        foreach e {0.01 -0.01 0.02 -0.02} { lappend r [expr {$hi * (1 + $e)}] }
        lappend r 1.0 1.0 1.0 1.0 1.2 1.2 1.2 1.2
        lappend r -3.3 -3.3 [expr {$T == -40 ? $o(sense_cold) : 0.04}] 0.04
        foreach pairs [list $o(bp_low) $o(bp_high)] {
            lappend r [expr {[dict exists $pairs $T] ? [dict get $pairs $T] : 0.0}]
        }
        lappend rows $r
    }
    if {$o(reverse)} { set rows [lreverse $rows] }
    return $rows
}
set drift_cols {temp il0 il1 il2 il3 ih0 ih1 ih2 ih3 vl0 vl1 vl2 vl3 vh0 vh1 vh2 vh3 kick_l kick_h sense_l sense_h bp_l bp_h}
set drift_par {"tref 27" "win_lo 0.6" "win_hi 1.5" "bp_max 0.27"}
write_table drift_ok drift.txt $drift_cols [drift_rows]
write_par drift_ok drift.par $drift_par
write_table drift_reversed drift.txt $drift_cols [drift_rows reverse 1]
write_par drift_reversed drift.par $drift_par
write_table drift_coldstall drift.txt $drift_cols [drift_rows sense_cold -0.3]
write_par drift_coldstall drift.par $drift_par
#   the bypass still up in the low range's window cold (2.7 V at -40 C, 1.0 V at -35 C), and just
#   below bp_max in the high range's window hot (0.26 V at 125 C): no low-range figure, the worst
#   point named whichever way the sweep runs
write_table drift_bypass drift.txt $drift_cols [drift_rows bp_low {-40 2.7 -35 1.0} bp_high {125 0.26}]
write_par drift_bypass drift.par $drift_par
write_table drift_bypass_reversed drift.txt $drift_cols [drift_rows reverse 1 bp_low {-40 2.7 -35 1.0} bp_high {125 0.26}]
write_par drift_bypass_reversed drift.par $drift_par
#   just above bp_max in the high range's window hot (0.28 V at 125 C): no high-range figure
write_table drift_bypass_high drift.txt $drift_cols [drift_rows bp_high {125 0.28}]
write_par drift_bypass_high drift.par $drift_par
#   the table of a deck without the bypass columns, and a par file without bp_max
write_table drift_nobp drift.txt [lrange $drift_cols 0 end-2] [lmap r [drift_rows] { lrange $r 0 end-2 }]
write_par drift_nobp drift.par $drift_par
write_table drift_nobpmax drift.txt $drift_cols [drift_rows]
write_par drift_nobpmax drift.par [lrange $drift_par 0 end-1]

# ---------------------------------------------------------------------------------------
# line: rail 2.7..3.6 V in 50 mV steps.
#   low:  mean 2 uA (1 + 1e-3 (V - 3.3)): span 0.09 %
#   high: mean 10 uA (1 + 2e-3 (V - 3.3)^2): span 0.00072 / 1 = 0.072 %
#   dv_l = 1e-4 (V - 3.0): -0.03 mV at 2.7, +0.06 mV at 3.6
#   dv_h = 2e-4 (3.3 - V): +0.12 mV at 2.7, -0.06 mV at 3.6
# Options: scale (every low-range current times it), sense (sense_l).
proc line_rows {vmax args} {
    array set o {scale 1.0 sense 0.04}
    array set o $args
    set rows {}
    for {set k 0} {2.7 + 0.05 * $k <= $vmax + 1e-9} {incr k} {
        set V [expr {2.7 + 0.05 * $k}]
        set lo [expr {2e-6 * $o(scale) * (1 + 1e-3 * ($V - 3.3))}]
        set hi [expr {10e-6 * (1 + 2e-3 * ($V - 3.3) ** 2)}]
        set r [list $V]
        foreach e {0.01 -0.01 0.02 -0.02} { lappend r [expr {$lo * (1 + $e)}] }
        foreach e {0.01 -0.01 0.02 -0.02} { lappend r [expr {$hi * (1 + $e)}] }
        lappend r 0.6 0.6 0.6 0.6 1.5 1.5 1.5 1.5 -3.3 -3.3 $o(sense) 0.04
        lappend r [expr {1e-4 * ($V - 3.0)}] [expr {2e-4 * (3.3 - $V)}]
        lappend rows $r
    }
    return $rows
}
set line_cols {vdd il0 il1 il2 il3 ih0 ih1 ih2 ih3 vl0 vl1 vl2 vl3 vh0 vh1 vh2 vh3 kick_l kick_h sense_l sense_h dv_l dv_h}
set line_par {"vref 3.3" "win_lo 0.6" "win_hi 1.5"}
write_table line_ok line.txt $line_cols [line_rows 3.6]
write_par line_ok line.par $line_par
write_table line_short line.txt $line_cols [line_rows 3.5]
write_par line_short line.par $line_par
# the stalled core of design review R4 in the low range (0.849 uA, VA below V3): no low figures
write_table line_stalled line.txt $line_cols [line_rows 3.6 scale [expr {0.849 / 2.0}] sense -0.02]
write_par line_stalled line.par $line_par
# a started core at 0.849 uA, below main's band: no low figures
write_table line_band line.txt $line_cols [line_rows 3.6 scale [expr {0.849 / 2.0}]]
write_par line_band line.par $line_par

# ---------------------------------------------------------------------------------------
# compliance: each table a line i = I0 (1 + k (v - 1.5)) swept 0.5..1.6 V in 50 mV steps.
# comp = 100 k 0.9 (the 0.5 V point, 100 k, lies outside 0.6..1.5 V); Rout = 1 / (I0 k).
#   low k 0.010 -> 0.9 %, 50 MOhm;  low k 0.004 -> 0.36 %, 125 MOhm
#   high k 0.005 -> 0.45 %, 20 MOhm; high k 0.008 -> 0.72 %, 12.5 MOhm
# compliance_a has the worst in table 1 of each range, compliance_b in table 2.
proc comp_rows {i0 k {vstart 0.5}} {
    set rows {}
    for {set n 0} {$vstart + 0.05 * $n <= 1.6 + 1e-9} {incr n} {
        set v [expr {$vstart + 0.05 * $n}]
        lappend rows [list $v [expr {$i0 * (1 + $k * ($v - 1.5))}] -3.3 0.04]
    }
    return $rows
}
set comp_par {"vref 1.5" "vlo 0.6" "vhi 1.5"}
foreach {case l1 l2 h1 h2} {compliance_a 0.010 0.004 0.008 0.005 compliance_b 0.004 0.010 0.005 0.008} {
    write_table $case compliance_low_1.txt {vout iout kick sense} [comp_rows 2e-6 $l1]
    write_table $case compliance_low_2.txt {vout iout kick sense} [comp_rows 2e-6 $l2]
    write_table $case compliance_high_1.txt {vout iout kick sense} [comp_rows 10e-6 $h1]
    write_table $case compliance_high_2.txt {vout iout kick sense} [comp_rows 10e-6 $h2]
    write_par $case compliance.par $comp_par
}
# tables 1 and 3 of the low range, no 2
write_table compliance_gap compliance_low_1.txt {vout iout kick sense} [comp_rows 2e-6 0.01]
write_table compliance_gap compliance_low_3.txt {vout iout kick sense} [comp_rows 2e-6 0.01]
write_table compliance_gap compliance_high_1.txt {vout iout kick sense} [comp_rows 10e-6 0.01]
write_par compliance_gap compliance.par $comp_par
# no high table
write_table compliance_nohigh compliance_low_1.txt {vout iout kick sense} [comp_rows 2e-6 0.01]
write_par compliance_nohigh compliance.par $comp_par
# a low sweep that starts at 0.7 V
write_table compliance_short compliance_low_1.txt {vout iout kick sense} [comp_rows 2e-6 0.01 0.7]
write_table compliance_short compliance_high_1.txt {vout iout kick sense} [comp_rows 10e-6 0.01]
write_par compliance_short compliance.par $comp_par
# a started core at 0.849 uA in the low range, below main's band: no low figures
write_table compliance_band compliance_low_1.txt {vout iout kick sense} [comp_rows 0.849e-6 0.004]
write_table compliance_band compliance_high_1.txt {vout iout kick sense} [comp_rows 10e-6 0.005]
write_par compliance_band compliance.par $comp_par

# ---------------------------------------------------------------------------------------
# startup: 0..60 us in 200 ns steps; the rail ramps 0 -> 3.3 V over 10 us, so t0 (2.699 V) is
# 2.699 / 3.3 * 10 us = 8.178788 us. Each output from t0 on: 2 uA (1 -+ exp(-(t - t0)/tau));
# it re-enters the 1 % band at tau ln(100) after t0. Worst tau 2 us: 9.21034 us.
# startup_a: tau 0.5 1 1.5 2 us, all rising; startup_b: tau 2 1.5 1 0.5 us, output 1 falling
# from an overshoot (sign of the band crossing swapped).
proc startup_rows {taus signs {railmax 3.3} {drift 0}} {
    set t0 [expr {2.699 / 3.3 * 10e-6}]
    set rows {}
    for {set k 0} {$k <= 300} {incr k} {
        set t [expr {$k * 200e-9}]
        set rail [expr {min($railmax, 3.3 * $t / 10e-6)}]
        set r [list $t $rail]
        foreach tau $taus s $signs {
            if {$t <= $t0} {
                set y 0.0
            } else {
                set y [expr {2e-6 * (1 - $s * exp(-($t - $t0) / $tau))}]
            }
            lappend r [expr {$y * (1 + $drift * $t / 1e-6)}]
        }
        lappend rows $r
    }
    return $rows
}
set st_cols {time vrail iout0 iout1 iout2 iout3}
set st_par {"vdd 3.3" "band_pct 1" "tf_a 50e-6" "tf_b 60e-6" "final_min 1.6e-6" "final_max 2.4e-6"
    "step_after 10e-6"}
write_table startup_a startup.txt $st_cols [startup_rows {0.5e-6 1e-6 1.5e-6 2e-6} {1 1 1 1}]
write_par startup_a startup.par $st_par
write_table startup_b startup.txt $st_cols [startup_rows {2e-6 1.5e-6 1e-6 0.5e-6} {1 -1 1 1}]
write_par startup_b startup.par $st_par
# the final value (about 2 uA) lies below a band of 2.5..3 uA
write_table startup_badfinal startup.txt $st_cols [startup_rows {0.5e-6 1e-6 1.5e-6 2e-6} {1 1 1 1}]
write_par startup_badfinal startup.par [lreplace $st_par 4 5 "final_min 2.5e-6" "final_max 3e-6"]
# all outputs creep up 1 % a us to the end: never settle
write_table startup_never startup.txt $st_cols [startup_rows {0.5e-6 1e-6 1.5e-6 2e-6} {1 1 1 1} 3.3 0.01]
write_par startup_never startup.par [lreplace $st_par 4 5 "final_min 1e-6" "final_max 4e-6"]
# late steps on startup_a: output 2 -0.45 % from 40.0 to 40.4 us, output 1 +0.3 % from 44.0 to
# 44.4 us (startup_step), and the same on outputs 1 and 2 the other way round (startup_step_b)
proc bump {rows col from to scale} {
    set out {}
    foreach r $rows {
        set t [lindex $r 0]
        if {$t >= $from - 1e-12 && $t <= $to + 1e-12} { lset r $col [expr {[lindex $r $col] * $scale}] }
        lappend out $r
    }
    return $out
}
set st_rows [startup_rows {0.5e-6 1e-6 1.5e-6 2e-6} {1 1 1 1}]
write_table startup_step startup.txt $st_cols [bump [bump $st_rows 4 40e-6 40.4e-6 0.9955] 3 44e-6 44.4e-6 1.003]
write_par startup_step startup.par $st_par
write_table startup_step_b startup.txt $st_cols [bump [bump $st_rows 3 40e-6 40.4e-6 0.9955] 4 44e-6 44.4e-6 1.003]
write_par startup_step_b startup.par $st_par
# a step window that would start after the end of the run
write_table startup_steplate startup.txt $st_cols $st_rows
write_par startup_steplate startup.par [lreplace $st_par end end "step_after 55e-6"]
# the rail stops at 2.69 V with vdd 2.7 V
write_table startup_rail startup.txt $st_cols [startup_rows {0.5e-6 1e-6 1.5e-6 2e-6} {1 1 1 1} 2.69]
write_par startup_rail startup.par [lreplace $st_par 0 0 "vdd 2.7"]

# ---------------------------------------------------------------------------------------
# stb: T = A0 / ((1 + jf/f1)(1 + jf/f2)...), 1 Hz .. 1 GHz, 20 points a decade.
#   stb_ok: A0 1000, poles 1 kHz and 1 MHz (phase never reaches -180 deg)
#   stb_3pole: A0 1000, poles 1 kHz, 1 MHz and 5 MHz
#   stb_posfb: stb_ok negated (positive feedback at DC)
#   stb_nocross: A0 1000, pole 1 kHz, swept to 100 kHz only (|T| stays above 1)
proc loop_rows {a0 poles fmax {sign 1}} {
    set rows {}
    for {set k 0} {pow(10.0, $k / 20.0) <= $fmax * 1.000001} {incr k} {
        set f [expr {pow(10.0, $k / 20.0)}]
        set re [expr {$sign * double($a0)}]
        set im 0.0
        foreach p $poles {
            # divide by (1 + j f/p)
            set d [expr {1.0 + ($f / $p) ** 2}]
            set nre [expr {($re + $im * $f / $p) / $d}]
            set nim [expr {($im - $re * $f / $p) / $d}]
            set re $nre
            set im $nim
        }
        lappend rows [list $f $re $im]
    }
    return $rows
}
write_table stb_ok stb.txt {frequency T T} [loop_rows 1000 {1e3 1e6} 1e9]
write_table stb_3pole stb.txt {frequency T T} [loop_rows 1000 {1e3 1e6 5e6} 1e9]
write_table stb_posfb stb.txt {frequency T T} [loop_rows 1000 {1e3 1e6} 1e9 -1]
write_table stb_nocross stb.txt {frequency T T} [loop_rows 1000 {1e3} 1e5]

# ---------------------------------------------------------------------------------------
# psr: 1.3e4 .. 1e8 Hz, 7 points a decade (1 MHz itself is not a point); |iout| is linear in
# log f, a (1 + 0.2 log10(f / 1 MHz)), at a phase of 30 deg, so |iout(1 MHz)| = a exactly.
#   low:  a = (2 uA / 3.3) / 10^(46/20) -> psr_low_db 46
#   high: a = (10 uA / 3.3) / 10^(52/20) -> psr_high_db 52
proc psr_rows {a} {
    set rows {}
    set ph [expr {30.0 * acos(-1.0) / 180.0}]
    for {set k 0} {$k <= 28} {incr k} {
        set f [expr {1.3e4 * pow(10.0, $k / 7.0)}]
        set m [expr {$a * (1 + 0.2 * log10($f / 1e6))}]
        lappend rows [list $f [expr {$m * cos($ph)}] [expr {$m * sin($ph)}]]
    }
    return $rows
}
write_table psr_ok psr_low.txt {frequency iout iout} [psr_rows [expr {(2e-6 / 3.3) / pow(10.0, 46 / 20.0)}]]
write_table psr_ok psr_high.txt {frequency iout iout} [psr_rows [expr {(10e-6 / 3.3) / pow(10.0, 52 / 20.0)}]]
write_par psr_ok psr.par {"vdd 3.3" "idc_low 2e-6" "idc_high 10e-6" "fpsr 1e6"}
# psr_peak: flat at 46 dB (low) and 52 dB (high), with |iout| twice as large at point 10 of the low
# table (40 dB less 6.0206 dB) and three times at point 3 of the high one (52 less 9.5424 dB)
proc psr_flat {a k scale} {
    set rows [psr_rows $a]
    set out {}
    foreach r $rows {
        lassign $r f re im
        set m [expr {hypot($re, $im)}]
        set re [expr {$re * $a / $m}]
        set im [expr {$im * $a / $m}]
        lappend out [list $f $re $im]
    }
    lset out $k 1 [expr {[lindex $out $k 1] * $scale}]
    lset out $k 2 [expr {[lindex $out $k 2] * $scale}]
    return $out
}
write_table psr_peak psr_low.txt {frequency iout iout} [psr_flat [expr {(2e-6 / 3.3) / pow(10.0, 46 / 20.0)}] 10 2.0]
write_table psr_peak psr_high.txt {frequency iout iout} [psr_flat [expr {(10e-6 / 3.3) / pow(10.0, 52 / 20.0)}] 3 3.0]
write_par psr_peak psr.par {"vdd 3.3" "idc_low 2e-6" "idc_high 10e-6" "fpsr 1e6"}

# ---------------------------------------------------------------------------------------
# sequence: 0..100 us in 0.2 us steps.
#   0..30 us off: sum 1 nA, one sample at 10 us 8 nA             -> off1_na 8 (not its mean)
#   35..65 us on: 2.0 2.1 1.9 2.0 uA                             -> on1_ok 1, on1_ua 2.0
#   68..82 us off: sum -12 nA                                     -> off2_na 12
#   84..100 us on: 2.0 2.5 2.0 2.0 uA (output 1 above 2.4 uA)    -> on2_ok 0, on2_ua 2.125
set rows {}
for {set k 0} {$k <= 500} {incr k} {
    set us [expr {$k * 0.2}]
    if {$us < 30} {
        set i {0.25e-9 0.25e-9 0.25e-9 0.25e-9}
        if {$k == 50} { set i {7.25e-9 0.25e-9 0.25e-9 0.25e-9} }
    } elseif {$us < 35} {
        set i {1e-6 1e-6 1e-6 1e-6}
    } elseif {$us < 65} {
        set i {2.0e-6 2.1e-6 1.9e-6 2.0e-6}
    } elseif {$us < 68} {
        set i {1e-6 1e-6 1e-6 1e-6}
    } elseif {$us < 82} {
        set i {0 -12e-9 0 0}
    } elseif {$us < 84} {
        set i {1e-6 1e-6 1e-6 1e-6}
    } else {
        set i {2.0e-6 2.5e-6 2.0e-6 2.0e-6}
    }
    lappend rows [concat [list [expr {$k * 0.2e-6}]] $i]
}
write_table sequence_ok sequence.txt {time iout0 iout1 iout2 iout3} $rows
write_par sequence_ok sequence.par {
    "off off1 0 20e-6" "on on1 40e-6 60e-6 1.6e-6 2.4e-6"
    "off off2 70e-6 80e-6" "on on2 85e-6 95e-6 1.6e-6 2.4e-6"
}

# ---------------------------------------------------------------------------------------
# raildip: 0..140 us in 0.2 us steps. The rail is 0 to 5 us, 3.3 V from 6 us, 1.5 V from 40.2 to
# 45.0 us (back at 45.2 us), 0 V from 90.2 to 95.0 us (back at 95.2 us). It passes 2.699 V again
# at 45.1332222 us and 95.1635758 us (t0 of each dip).
# Before each dip the outputs sit at 2.0 2.1 1.9 2.05 uA.
#   dip15: 0.5 x during the dip, output 2 spikes to 3.0 uA at 42 us; from t0, I (1 - exp(-(t - t0)/tau)),
#          tau 1 2 3 4 us -> back tau ln 100, worst output 3 (18.42068 us); peak ratio 3.0 / 1.9
#   dip0:  0 during the dip; from t0 outputs 0, 2, 3 as above with tau 4 2 1 us, output 1 from an
#          overshoot, I (1 + 0.5 exp(-(t - t0)/3 us)) -> back 3 ln 50; worst output 0 (18.42068 us);
#          peak ratio 1.494 (output 1, at the first sample after t0)
# Options: never (output 2 stays at 0.5 x after dip0), stuck (the rail stays at 0 after 90.1 us).
proc raildip_rows {{opt ""}} {
    set base {2.0e-6 2.1e-6 1.9e-6 2.05e-6}
    set t15 [expr {45.0e-6 + 0.2e-6 * (2.699 - 1.5) / 1.8}]
    set t0v [expr {95.0e-6 + 0.2e-6 * 2.699 / 3.3}]
    set rows {}
    for {set k 0} {$k <= 700} {incr k} {
        set us [expr {$k / 5.0}]
        set t [expr {$k * 0.2e-6}]
        if {$us <= 5.0} {
            set rail 0.0
        } elseif {$us < 6.0} {
            set rail [expr {3.3 * ($us - 5.0)}]
        } elseif {$us > 40.1 && $us < 45.1} {
            set rail 1.5
        } elseif {$us > 90.1 && ($us < 95.1 || $opt eq "stuck")} {
            set rail 0.0
        } else {
            set rail 3.3
        }
        set r [list $t $rail]
        foreach i $base n {0 1 2 3} tau {1e-6 2e-6 3e-6 4e-6} tau0 {4e-6 3e-6 2e-6 1e-6} {
            if {$us < 6.0} {
                set y [expr {$i * $us / 6.0}]
            } elseif {$us <= 40.1} {
                set y $i
            } elseif {$t < $t15} {
                set y [expr {0.5 * $i}]
                if {$n == 2 && abs($us - 42.0) < 0.1} { set y 3.0e-6 }
            } elseif {$us <= 90.1} {
                set y [expr {$i * (1 - exp(-($t - $t15) / $tau))}]
            } elseif {$t < $t0v || $opt eq "stuck"} {
                set y 0.0
            } elseif {$n == 2 && $opt eq "never"} {
                set y [expr {0.5 * $i}]
            } elseif {$n == 1} {
                set y [expr {$i * (1 + 0.5 * exp(-($t - $t0v) / $tau0))}]
            } else {
                set y [expr {$i * (1 - exp(-($t - $t0v) / $tau0))}]
            }
            lappend r $y
        }
        lappend rows $r
    }
    return $rows
}
set rd_cols {time vrail iout0 iout1 iout2 iout3}
set rd_par {"vdd 3.3" "band_pct 1" "ref_window 5e-6" "dip dip15 40e-6 90e-6" "dip dip0 90e-6 140e-6"
    "final_min 1.6e-6" "final_max 2.4e-6"}
write_table raildip_ok raildip.txt $rd_cols [raildip_rows]
write_par raildip_ok raildip.par $rd_par
write_table raildip_never raildip.txt $rd_cols [raildip_rows never]
write_par raildip_never raildip.par $rd_par
write_table raildip_stuck raildip.txt $rd_cols [raildip_rows stuck]
write_par raildip_stuck raildip.par $rd_par
# main_high's band: the low-range values before the dip lie outside it
write_table raildip_band raildip.txt $rd_cols [raildip_rows]
write_par raildip_band raildip.par [lreplace $rd_par 5 6 "final_min 8e-6" "final_max 12e-6"]
# no dip line; a dip line without its end
write_table raildip_nodip raildip.txt $rd_cols [raildip_rows]
write_par raildip_nodip raildip.par [lreplace $rd_par 3 4]
write_table raildip_garbled raildip.txt $rd_cols [raildip_rows]
write_par raildip_garbled raildip.par [lreplace $rd_par 4 4 "dip dip0 90e-6"]
# brownout and railloss read the same table and par under their own names
copy_case raildip_ok brownout_ok {raildip.txt brownout.txt raildip.par brownout.par}
copy_case raildip_ok railloss_ok {raildip.txt railloss.txt raildip.par railloss.par}
copy_case raildip_never railloss_never {raildip.txt railloss.txt raildip.par railloss.par}

# ---------------------------------------------------------------------------------------
# loopopen: 0..230 us in 0.5 us steps. The forced core current is x 2 uA, x = (t - 20 us) / 100 us
# from 20 us (x = 1 at 120 us); outputs 1.01 0.99 1.02 0.98 times it (mean exactly x 2 uA).
# va - vb = 54 mV (1 - x) from x = 0.3, ramped in from x = 0.2, and +-10 uV alternating below
# (crossings of 0 that come before the last one). v3 = va - 30 mV (x - 0.5). koff 0, then up to
# 3.3 V through 1.65 V at trel. offset3s_mv 8.
#   loopopen_ok:    trel 85 us: release_pct 65, dvab_release_mv 18.9, vav3_release_mv 4.5,
#                   oplow_pct 100 (1 - 8 / 54) = 85.185185, release_room_pct 20.185185,
#                   margin_ratio 2.3625, inom_ua 2, offset3s_mv 8
#   loopopen_late:  trel 130 us (x = 1.1): release_pct 110, dvab_release_mv -5.4, margin_ratio -0.675,
#                   release_room_pct -24.814815
#   loopopen_early: trel 10 us, before the sweep: fails
#   loopopen_never: koff stays 0: fails
#   loopopen_short: the ramp stops at x = 0.9, so the only fall of va - vb through 0 is the noise
#                   below x = 0.2, before its fall through the offset: fails
proc loopopen_rows {trel {xmax 2.1}} {
    set rows {}
    for {set k 0} {$k <= 460} {incr k} {
        set t [expr {$k * 0.5e-6}]
        set x [expr {min($xmax, max(0.0, ($t - 20e-6) / 100e-6))}]
        set i [expr {2e-6 * $x}]
        if {$x >= 0.3} {
            set dv [expr {0.054 * (1 - $x)}]
        } elseif {$x >= 0.2} {
            set dv [expr {0.054 * (1 - $x) * ($x - 0.2) / 0.1}]
        } else {
            set dv [expr {$k % 2 ? 1e-5 : -1e-5}]
        }
        set va 0.7
        if {$trel eq ""} {
            set koff 0.0
        } else {
            set koff [expr {3.3 * min(1.0, max(0.0, ($t - $trel + 0.5e-6) / 1e-6))}]
        }
        lappend rows [list $t 3.3 [expr {1.01 * $i}] [expr {0.99 * $i}] [expr {1.02 * $i}] [expr {0.98 * $i}] \
            $va [expr {$va - $dv}] [expr {$va - 0.03 * ($x - 0.5)}] $koff]
    }
    return $rows
}
set lo_cols {time vrail iout0 iout1 iout2 iout3 va vb v3 koff}
set lo_par {"vdd 3.3" "offset3s_mv 8" "t_sweep 20e-6"}
foreach {case trel xmax} {loopopen_ok 85e-6 2.1 loopopen_late 130e-6 2.1 loopopen_early 10e-6 2.1
        loopopen_never "" 2.1 loopopen_short 85e-6 0.9} {
    write_table $case loopopen.txt $lo_cols [loopopen_rows $trel $xmax]
    write_par $case loopopen.par $lo_par
}
# no offset in the par file; no koff column
write_table loopopen_nopar loopopen.txt $lo_cols [loopopen_rows 85e-6]
write_par loopopen_nopar loopopen.par [lreplace $lo_par 1 1]
write_table loopopen_nokoff loopopen.txt [lrange $lo_cols 0 end-1] [lmap r [loopopen_rows 85e-6] {lrange $r 0 end-1}]
write_par loopopen_nokoff loopopen.par $lo_par
# rangechange: 0..140 us in 0.1 us steps, RANGE up at 60 us and down at 100 us; every vout 1.0 V.
# Low L = 2 uA, high H = 10 uA. Up: H - (H - L) exp(-(t - 60u) / tau), in the 1 % band of H
# after tau ln(80); down: L + (H - L) exp(-(t - 100u) / tau), in the band of L after tau ln(400).
#   rangechange_a: tau up 1 2 3 4 us (worst output 3: 4 ln 80 = 17.528 us), down 2 1 0.5 0.5 us
#     (worst output 0: 2 ln 400 = 11.983 us); one sample of output 1 at 65 us is 11.5 uA
#     (15 % above H), one of output 2 at 103 us is 1.75 uA (12.5 % below L)
#   rangechange_b: the same with the outputs in the other order (worst outputs 0 and 3)
#   rangechange_band: rangechange_a with output 2 at 13 uA in the high range
#   rangechange_never: rangechange_a with output 0 stepping 10 % up at 135 us, inside the end window
#   rangechange_window: rangechange_a with vout3 at 1.6 V through the high window
#   rangechange_nopar: rangechange_a without t_down; rangechange_nofile: no table
proc rangechange_rows {up down spikes {high {10e-6 10e-6 10e-6 10e-6}} {drift {0 0 0 0}} {vout3 {}}} {
    set rows {}
    for {set k 0} {$k <= 1400} {incr k} {
        set t [expr {$k * 0.1e-6}]
        set r [list $t]
        foreach tu $up td $down h $high d $drift o {0 1 2 3} {
            if {$t <= 60e-6} {
                set y 2e-6
            } elseif {$t <= 100e-6} {
                set y [expr {$h - ($h - 2e-6) * exp(-($t - 60e-6) / $tu)}]
            } else {
                set y0 [expr {$h - ($h - 2e-6) * exp(-40e-6 / $tu)}]
                set y [expr {2e-6 + ($y0 - 2e-6) * exp(-($t - 100e-6) / $td)}]
                if {$t >= 135e-6} { set y [expr {$y * (1 + $d)}] }
            }
            if {[dict exists $spikes $o,$k]} { set y [dict get $spikes $o,$k] }
            lappend r $y
        }
        set v3 [expr {$vout3 ne "" && $t >= 85e-6 && $t <= 100e-6 ? $vout3 : 1.0}]
        lappend rows [concat $r 1.0 1.0 1.0 $v3]
    }
    return $rows
}
set rc_cols {time iout0 iout1 iout2 iout3 vout0 vout1 vout2 vout3}
set rc_par {"t_up 60e-6" "t_down 100e-6" "low_a 50e-6" "low_b 60e-6" "high_a 90e-6" "high_b 100e-6"
    "end_a 130e-6" "end_b 140e-6" "low_min 1.6e-6" "low_max 2.4e-6" "high_min 8e-6" "high_max 12e-6"
    "band_pct 1" "win_lo 0.6" "win_hi 1.5"}
set rc_up {1e-6 2e-6 3e-6 4e-6}
set rc_down {2e-6 1e-6 0.5e-6 0.5e-6}
set rc_spikes [dict create 1,650 11.5e-6 2,1030 1.75e-6]
write_table rangechange_a rangechange.txt $rc_cols [rangechange_rows $rc_up $rc_down $rc_spikes]
write_par rangechange_a rangechange.par $rc_par
write_table rangechange_b rangechange.txt $rc_cols [rangechange_rows [lreverse $rc_up] [lreverse $rc_down] \
    [dict create 2,650 11.5e-6 1,1030 1.75e-6]]
write_par rangechange_b rangechange.par $rc_par
write_table rangechange_band rangechange.txt $rc_cols \
    [rangechange_rows $rc_up $rc_down $rc_spikes {10e-6 10e-6 13e-6 10e-6}]
write_par rangechange_band rangechange.par $rc_par
write_table rangechange_never rangechange.txt $rc_cols \
    [rangechange_rows $rc_up $rc_down $rc_spikes {10e-6 10e-6 10e-6 10e-6} {0.1 0 0 0}]
write_par rangechange_never rangechange.par $rc_par
write_table rangechange_window rangechange.txt $rc_cols \
    [rangechange_rows $rc_up $rc_down $rc_spikes {10e-6 10e-6 10e-6 10e-6} {0 0 0 0} 1.6]
write_par rangechange_window rangechange.par $rc_par
write_table rangechange_nopar rangechange.txt $rc_cols [rangechange_rows $rc_up $rc_down $rc_spikes]
write_par rangechange_nopar rangechange.par [lsearch -all -inline -not $rc_par "t_down *"]
write_par rangechange_nofile rangechange.par $rc_par

# ---------------------------------------------------------------------------------------
# enpulse: 0..101 us in 0.1 us steps; EN low 60..61 us. Before: P = 2.0 2.1 1.9 2.0 uA (mean 2.0).
# Output k is 0 until 61u + d, then P (1 - s exp(-(t - 61u - d) / tau)); it enters the 1 % band
# of P at d + tau ln(100) (s = 1) or d + tau ln(30) (s = -0.3, an overshoot of 30 %).
#   enpulse_a: d 2 3 5 1 us, tau 1 us, s 1: worst output 2, 5 + ln 100 = 9.605 us
#   enpulse_b: output 0 overshoots (d 4 us, tau 2 us, s -0.3): 4 + 2 ln 30 = 10.802 us, the others
#     d 1 us, tau 1 us
#   enpulse_never: enpulse_a with output 1 coming back to 1.05 P
#   enpulse_band: enpulse_a judged against a band of 2.5..3 uA
#   enpulse_nofile: no table
proc enpulse_rows {delays taus signs {ends {1 1 1 1}}} {
    set rows {}
    for {set k 0} {$k <= 1010} {incr k} {
        set t [expr {$k * 0.1e-6}]
        set r [list $t]
        foreach p {2.0e-6 2.1e-6 1.9e-6 2.0e-6} d $delays tau $taus s $signs e $ends {
            if {$t < 60e-6} {
                set y $p
            } elseif {$t <= 61e-6 + $d} {
                set y 0.0
            } else {
                set y [expr {$e * $p * (1 - $s * exp(-($t - 61e-6 - $d) / $tau))}]
            }
            lappend r $y
        }
        lappend rows [concat $r 1.2 1.2 1.2 1.2]
    }
    return $rows
}
set en_cols {time iout0 iout1 iout2 iout3 vout0 vout1 vout2 vout3}
set en_par {"t_rise 61e-6" "pre_a 50e-6" "pre_b 60e-6" "t_end 101e-6" "band_pct 1" "win_lo 0.6"
    "win_hi 1.5" "i_min 1.6e-6" "i_max 2.4e-6"}
write_table enpulse_a enpulse.txt $en_cols [enpulse_rows {2e-6 3e-6 5e-6 1e-6} {1e-6 1e-6 1e-6 1e-6} {1 1 1 1}]
write_par enpulse_a enpulse.par $en_par
write_table enpulse_b enpulse.txt $en_cols [enpulse_rows {4e-6 1e-6 1e-6 1e-6} {2e-6 1e-6 1e-6 1e-6} {-0.3 1 1 1}]
write_par enpulse_b enpulse.par $en_par
write_table enpulse_never enpulse.txt $en_cols \
    [enpulse_rows {2e-6 3e-6 5e-6 1e-6} {1e-6 1e-6 1e-6 1e-6} {1 1 1 1} {1 1.05 1 1}]
write_par enpulse_never enpulse.par $en_par
write_table enpulse_band enpulse.txt $en_cols [enpulse_rows {2e-6 3e-6 5e-6 1e-6} {1e-6 1e-6 1e-6 1e-6} {1 1 1 1}]
write_par enpulse_band enpulse.par [lreplace $en_par end-1 end "i_min 2.5e-6" "i_max 3e-6"]
write_par enpulse_nofile enpulse.par $en_par
# enpulse_c: output 0 overshoots 10 % (d 1 us, tau 1 us), output 3 30 % (d 4 us, tau 2 us); the
# first samples past their delays, 62.1 and 65.1 us, give 10 exp(-0.1) and 30 exp(-0.05) %
write_table enpulse_c enpulse.txt $en_cols [enpulse_rows {1e-6 1e-6 1e-6 4e-6} {1e-6 1e-6 1e-6 2e-6} {-0.1 1 1 -0.3}]
write_par enpulse_c enpulse.par $en_par

# ---------------------------------------------------------------------------------------
# rangepulse: 0..210 us in 0.1 us steps; every vout 1.0 V. The high range (H = 10 uA) to 50 us,
# then low (L = 2 uA), with pulses into the high range at 90..91, 130..133 and 170..180 us. In a
# pulse y = L + (H - L)(1 - exp(-(t - lead) / 0.5 us)); after it y decays to L with tau_k, and
# re-enters the 1 % band of L at tau_k ln((y(trail) - L) / 0.02 uA). The worst is the 10 us pulse
# with the longest tau: 2 ln 400 = 11.983 us.
#   rangepulse_a: tau 0.5 1 1.5 2 us; output 1 at 1.5 uA at 95 us (25 % below L), output 2 at
#     11.5 uA at 175 us (15 % above H): excursion 25 %
#   rangepulse_b: tau and spikes on the outputs in the other order
#   rangepulse_band: the high window at 13 uA: fails
#   rangepulse_window: vout2 at 1.6 V over 120..130 us: no figure
#   rangepulse_garbled: a pulse line without its next event: fails
#   rangepulse_nopulse: no pulse line: fails
proc rangepulse_rows {taus spikes {high 10e-6} {vout2 1.0}} {
    set pulses {{90e-6 91e-6} {130e-6 133e-6} {170e-6 180e-6}}
    set rows {}
    for {set k 0} {$k <= 2100} {incr k} {
        set t [expr {$k * 0.1e-6}]
        set r [list $t]
        foreach tau $taus o {0 1 2 3} {
            if {$t < 50e-6 - 1e-12} {
                set y $high
            } else {
                set y 2e-6
                foreach p $pulses {
                    lassign $p lead trail
                    if {$t > $lead + 1e-12 && $t <= $trail + 1e-12} {
                        set y [expr {2e-6 + 8e-6 * (1 - exp(-($t - $lead) / 0.5e-6))}]
                    } elseif {$t > $trail + 1e-12} {
                        set ytr [expr {2e-6 + 8e-6 * (1 - exp(-($trail - $lead) / 0.5e-6))}]
                        set y [expr {2e-6 + ($ytr - 2e-6) * exp(-($t - $trail) / $tau)}]
                    }
                }
            }
            if {[dict exists $spikes $o,$k]} { set y [dict get $spikes $o,$k] }
            lappend r $y
        }
        set v2 [expr {$t >= 120e-6 && $t <= 130e-6 ? $vout2 : 1.0}]
        lappend rows [concat $r 1.0 1.0 $v2 1.0]
    }
    return $rows
}
set rp_par {"other_a 40e-6" "other_b 50e-6" "pre_window 10e-6" "pulse 90e-6 91e-6 130e-6"
    "pulse 130e-6 133e-6 170e-6" "pulse 170e-6 180e-6 210e-6" "band_pct 1" "win_lo 0.6" "win_hi 1.5"
    "low_min 1.6e-6" "low_max 2.4e-6" "high_min 8e-6" "high_max 12e-6" "base_high 0"}
set rp_taus {0.5e-6 1e-6 1.5e-6 2e-6}
set rp_spikes [dict create 1,950 1.5e-6 2,1750 11.5e-6]
write_table rangepulse_a rangepulse.txt $en_cols [rangepulse_rows $rp_taus $rp_spikes]
write_par rangepulse_a rangepulse.par $rp_par
write_table rangepulse_b rangepulse.txt $en_cols [rangepulse_rows [lreverse $rp_taus] [dict create 2,950 1.5e-6 1,1750 11.5e-6]]
write_par rangepulse_b rangepulse.par $rp_par
write_table rangepulse_band rangepulse.txt $en_cols [rangepulse_rows $rp_taus $rp_spikes 13e-6]
write_par rangepulse_band rangepulse.par $rp_par
write_table rangepulse_window rangepulse.txt $en_cols [rangepulse_rows $rp_taus $rp_spikes 10e-6 1.6]
write_par rangepulse_window rangepulse.par $rp_par
write_table rangepulse_garbled rangepulse.txt $en_cols [rangepulse_rows $rp_taus $rp_spikes]
write_par rangepulse_garbled rangepulse.par [lreplace $rp_par 4 4 "pulse 130e-6 133e-6"]
write_table rangepulse_nopulse rangepulse.txt $en_cols [rangepulse_rows $rp_taus $rp_spikes]
write_par rangepulse_nopulse rangepulse.par [lsearch -all -inline -not $rp_par "pulse *"]

# ---------------------------------------------------------------------------------------
# tables/: inputs for read_table and read_par on their own.
#   novecnames.txt  rows without a header (wrdata without set wr_vecnames): fails
#   blankline.txt   a blank line between rows (two sweeps in one file): fails
#   triple.txt      one name three times: fails
#   hex.txt         a field 0x10, which Tcl would read as 16: fails
#   crlf.txt        a good table with CRLF line ends: reads, 3 rows
#   dup.par         a key given twice: fails
set r3 {{0 1 2} {1e-6 2 3} {2e-6 3 4}}
set t ""
foreach r $r3 { append t [row_line $r] \n }
write_raw tables novecnames.txt $t
write_raw tables blankline.txt "[header_line {time a b}]\n[row_line [lindex $r3 0]]\n\n[row_line [lindex $r3 1]]\n"
write_raw tables triple.txt "[header_line {frequency x x x}]\n[row_line {1 2 3 4}]\n"
write_raw tables hex.txt "[header_line {time a b}]\n[row_line {0 1 2}]\n 1e-6 0x10 3\n"
set t "[header_line {time a b}]\r\n"
foreach r $r3 { append t [row_line $r] \r\n }
write_raw tables crlf.txt $t
write_par tables dup.par {"vref 3.3" "vref 3.6"}


# ---------------------------------------------------------------------------------------
# twopass/: inputs of tests/test_twopass.tcl (benches/twopass.tcl). start_*.raw are ASCII raw files of a
# transient, two points, the last with v(xdut.va) = 0.66 V and v(oo) = 0.71 V; op_*.txt one-row
# operating points as wrdata writes them.
#   start_nan.raw       a NaN at the last point: fails
#   start_short.raw     the last point one value short: fails
#   start_novalues.raw  no Values section: fails
#   op_short.txt        a row shorter than its header: fails
write_raw twopass start_ok.raw "Title: * transient start\nDate: test case\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 4\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(xdut.va)\tvoltage\n\t2\tv(oo)\tvoltage\n\t3\ti(vrail)\tcurrent\nValues:\n 0\t1.0e-04\n\t6.500000000000000e-01\n\t7.000000000000000e-01\n\t-1.0e-05\n\n 1\t1.1e-04\n\t6.600000000000000e-01\n\t7.100000000000000e-01\n\t-1.2e-05\n"
write_raw twopass start_nan.raw "Title: * transient start\nDate: test case\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 4\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(xdut.va)\tvoltage\n\t2\tv(oo)\tvoltage\n\t3\ti(vrail)\tcurrent\nValues:\n 0\t1.0e-04\n\t6.500000000000000e-01\n\t7.000000000000000e-01\n\t-1.0e-05\n\n 1\t1.1e-04\n\t6.600000000000000e-01\n\tnan\n\t-1.2e-05\n"
write_raw twopass start_short.raw "Title: * transient start\nDate: test case\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 4\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(xdut.va)\tvoltage\n\t2\tv(oo)\tvoltage\n\t3\ti(vrail)\tcurrent\nValues:\n 0\t1.0e-04\n\t6.500000000000000e-01\n\t7.000000000000000e-01\n\t-1.0e-05\n\n 1\t1.1e-04\n\t6.600000000000000e-01\n"
write_raw twopass start_novalues.raw "Title: * transient start\nDate: test case\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 4\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(xdut.va)\tvoltage\n\t2\tv(oo)\tvoltage\n\t3\ti(vrail)\tcurrent\n"
write_raw twopass op_ok.txt " v(xdut.va)      v(oo)\n 6.6004e-01  7.1e-01\n"
write_raw twopass op_short.txt " v(xdut.va)      v(oo)\n 6.6004e-01\n"

# twopass/start_run*.raw: one point of a running circuit for started_check (design review R4).
#   start_run.raw     kick -3.3 V, va - v3 40 mV, outputs 2.0 2.1 1.9 2.0 uA (mean 2.0)
#   start_kickon.raw  kon 3.3 V, koff 0: the kick still on
#   start_stalled.raw va 0.506 V below v3 0.526 V, outputs 0.849 uA
#   start_band.raw    started, outputs 2.6 uA (beyond the low band, inside none)
proc run_raw {kon koff va v3 currents} {
    set names [list v(xdut.va) v(xdut.xsu.kon) v(xdut.xsu.koff) v(xdut.xsu.v3) \
        i(v.xl0.vs) i(v.xl1.vs) i(v.xl2.vs) i(v.xl3.vs)]
    set values [concat [list $va $kon $koff $v3] $currents]
    set t "Title: * transient start\nDate: test case\nPlotname: Transient Analysis\nFlags: real\n"
    append t "No. Variables: [expr {[llength $names] + 1}]\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\n"
    set k 0
    foreach n $names { append t "\t[incr k]\t$n\t[expr {[string match v(* $n] ? {voltage} : {current}}]\n" }
    append t "Values:\n 0\t1.1e-04\n"
    foreach v $values { append t "\t$v\n" }
    return $t
}
write_raw twopass start_run.raw [run_raw 0.0 3.3 0.70 0.66 {2.0e-6 2.1e-6 1.9e-6 2.0e-6}]
write_raw twopass start_kickon.raw [run_raw 3.3 0.0 0.70 0.66 {2.0e-6 2.1e-6 1.9e-6 2.0e-6}]
write_raw twopass start_stalled.raw [run_raw 0.0 3.3 0.506 0.526 {0.849e-6 0.849e-6 0.849e-6 0.849e-6}]
write_raw twopass start_band.raw [run_raw 0.0 3.3 0.70 0.66 {2.6e-6 2.6e-6 2.6e-6 2.6e-6}]

# ---------------------------------------------------------------------------------------
# model/: inputs of tests/test_model.tcl (benches/model.tcl), as the model bench's decks and its
# Icarus run write them. Every output of the circuit is 2.0 uA (low) and 10.0 uA (high).
#   circuit_ok.txt       -40, 27 and 125 C, started, outputs at 0.9 to 1.3 V
#   model_late.txt       IOUT2 at 125 C 2.03 uA (1.5%, the worst), IOUT0 at -40 C 1.99 uA (0.5%);
#                        high range IOUT3 at 27 C 9.9 uA (1.0%)
#   model_early.txt      the same errors in the other order: 1.5% at -40 C, 0.5% at 125 C;
#                        high range 2.0% at -40 C (IOUT1 10.2 uA) and 0.5% at 125 C
#   model_notemp.txt     no row at 125 C: fails
#   model_garbled.txt    a field 'nan': fails
#   circuit_stalled.txt  kick at 27 C in the high range -0.4 V: the core not started, fails
#   mirror_low.txt, mirror_high.txt  gain 0.999 and ratio 5.002 at every temperature, for 2 uA in
#   core.txt             I = 2 uA (1 + 2e-5 d - 5e-7 d^2), d = T - 27, at 3.3 V, and 1 - 0.6e-3 of
#                        that at 2.7 V (line sensitivity +1e-3 /V)
#   startup.txt          rail 0 to 3.3 V over 5 to 6 us, current up linearly from 7 to 8 us, down
#                        at 40 us, up again from 46 to 47 us; rail down to 0 V over 75 to 105 us,
#                        vrst following the rail from 90.5 us
set temps {-40 27 125}
proc circuit_rows {kick27h} {
    set rows {}
    foreach t $::temps v {1.3 1.2 1.1} {
        set kh [expr {$t == 27 ? $kick27h : -3.3}]
        lappend rows [concat $t [lrepeat 4 2.0e-6] [lrepeat 4 1.0e-5] [lrepeat 4 $v] [lrepeat 4 [expr {$v - 0.2}]] \
            [list -3.3 $kh 0.04 0.04]]
    }
    return $rows
}
set circuit_names {temp il0 il1 il2 il3 ih0 ih1 ih2 ih3 vl0 vl1 vl2 vl3 vh0 vh1 vh2 vh3 kick_l kick_h sense_l sense_h}
write_table model circuit_ok.txt $circuit_names [circuit_rows -3.3]
write_table model circuit_stalled.txt $circuit_names [circuit_rows -0.4]
set model_names {temp il0 il1 il2 il3 ih0 ih1 ih2 ih3}
write_table model model_late.txt $model_names {
    {-40 1.99e-6 2.0e-6 2.0e-6 2.0e-6 1.0e-5 1.0e-5 1.0e-5 1.0e-5}
    {27 2.0e-6 2.0e-6 2.0e-6 2.0e-6 1.0e-5 1.0e-5 1.0e-5 0.99e-5}
    {125 2.0e-6 2.0e-6 2.03e-6 2.0e-6 1.0e-5 1.0e-5 1.0e-5 1.0e-5}
}
write_table model model_early.txt $model_names {
    {-40 2.03e-6 2.0e-6 2.0e-6 2.0e-6 1.0e-5 1.02e-5 1.0e-5 1.0e-5}
    {27 2.0e-6 2.0e-6 2.0e-6 2.0e-6 1.0e-5 1.0e-5 1.0e-5 1.0e-5}
    {125 2.0e-6 2.0e-6 1.99e-6 2.0e-6 1.0e-5 1.0e-5 1.0e-5 1.005e-5}
}
write_table model model_notemp.txt $model_names {
    {-40 2.0e-6 2.0e-6 2.0e-6 2.0e-6 1.0e-5 1.0e-5 1.0e-5 1.0e-5}
    {27 2.0e-6 2.0e-6 2.0e-6 2.0e-6 1.0e-5 1.0e-5 1.0e-5 1.0e-5}
}
write_raw model model_garbled.txt "[header_line $model_names]\n[row_line {-40 2.0e-6 2.0e-6 2.0e-6 2.0e-6 1.0e-5 1.0e-5 1.0e-5 1.0e-5}]\n 2.7000000000e+01  nan [row_line {2.0e-6 2.0e-6 2.0e-6 1.0e-5 1.0e-5 1.0e-5 1.0e-5}]\n"

set mirror_temps {-40 0 27 80 125}
set low {}
set high {}
foreach t $mirror_temps v {0.73 0.70 0.68 0.64 0.60} {
    lappend low [concat $t [lrepeat 4 [expr {0.999 * 2e-6}]] [list $v 1.0]]
    lappend high [concat $t [lrepeat 4 [expr {0.999 * 5.002 * 2e-6}]] [list $v 1.0]]
}
write_table model mirror_low.txt {temp il0 il1 il2 il3 viref vicas} $low
write_table model mirror_high.txt {temp ih0 ih1 ih2 ih3 viref vicas} $high
set rows {}
foreach t $mirror_temps {
    set d [expr {$t - 27.0}]
    set i [expr {2e-6 * (1 + 2e-5 * $d - 5e-7 * $d * $d)}]
    lappend rows [list $t $i [expr {$i * (1 - 0.6e-3)}] -3.3 -2.7 0.04 0.04]
}
write_table model core.txt {temp iref iref_alt kick_a kick_b sense_a sense_b} $rows

set rows {}
for {set k 0} {$k <= 1050} {incr k} {
    set t [expr {$k * 0.1e-6}]
    set us [expr {$k * 0.1}]
    set rail [expr {$us < 5 ? 0.0 : $us < 6 ? 3.3 * ($us - 5) : $us < 75 ? 3.3 : 3.3 * (105 - $us) / 30.0}]
    if {$us < 7 || ($us >= 40.1 && $us < 46)} {
        set i 0.0
    } elseif {$us < 8} {
        set i [expr {2e-6 * ($us - 7)}]
    } elseif {$us >= 46 && $us < 47} {
        set i [expr {2e-6 * ($us - 46)}]
    } else {
        set i 2e-6
    }
    set rst [expr {$us >= 90.5 ? $rail : 0.0}]
    lappend rows [list $t $rail $i $rst]
}
write_table model startup.txt {time vrail icopy vrst} $rows

# datasheet/: inputs of tests/test_datasheet.tcl (meas/datasheet.tcl), a configuration of five rows
# and the report and values of a run of it.
#   main_low   tt 2.0059, ss 1.826, ff 2.2102 uA: worst ff (0.1898 inside 2.4), least 1.826
#   drift_low  tt 0.4, ss 0.5145, ff 0.45 %: worst ss; its stretch twin the same
#   model_low  no value, pending: "not measured" with the pending reason
#   settle     tt 5 and 6 us (two ranges), ss 7.9757 us, ss sample 4 8.3 us: typical 6, worst the sample
#   match_out0 a 3sigma row: -2.84 and 3.35 %, typical and worst 3.35 from samples 1 to 50
#   mismatch_mean  samples 1.98, 2.06, 2.02 uA at tt only: typical their mean 2.02, worst sample 2
# values_reversed.csv holds the rows of values_ok.csv in reverse order, for the same answer.
set datasheet_limits {
[[spec]]
name = "main_low"
figure = "main.ilow_ua"
min = 1.6
max = 2.4
unit = "uA"
about = "low-range output current, \"untrimmed\""

[[spec]]
name = "drift_low"
figure = "drift.drift_low_pct"
max = 3.0
unit = "%"

[[spec]]
name = "drift_low_stretch"
figure = "drift.drift_low_pct"
max = 1.5
unit = "%"
stretch = true

[[spec]]
name = "model_low"
figure = "model.err_low_pct"
max = 1.0
unit = "%"

[[spec]]
name = "match_out0"
figure = "mismatch.dev0_pct"
min = -6.0
max = 6.0
unit = "%"
samples = 50
statistic = "3sigma"
}
set datasheet_config {include = "tests/cases/datasheet/limits.toml"

[library]
cells = ["core", "mirror"]

[[cell]]
name = "core"
layout = "build/layout/core.gds"

[[spec]]
name = "settle"
figure = "startup.settle_us"
max = 20
unit = "us"
at = {tramp = ["1u", "100u"], range_hi = [0, 1]}

[[spec]]
name = "mismatch_mean"
figure = "mismatch.mean_ua"
min = 1.6
max = 2.4
unit = "uA"
samples = 50
}
write_raw datasheet limits.toml [string trimleft $datasheet_limits]
write_raw datasheet config.toml $datasheet_config

set datasheet_values {
main_low,tt_3v3_27c,2.0059,uA,schematic
main_low,ss_2v7_m40c,1.826,uA,schematic
main_low,ff_3v6_125c,2.2102,uA,schematic
drift_low,tt_3v3_27c,0.4,%,schematic
drift_low,ss_2v7_m40c,0.5145,%,schematic
drift_low,ff_3v6_125c,0.45,%,schematic
drift_low_stretch,tt_3v3_27c,0.4,%,schematic
drift_low_stretch,ss_2v7_m40c,0.5145,%,schematic
drift_low_stretch,ff_3v6_125c,0.45,%,schematic
settle,tt_3v3_27c range_hi=0 tramp=1u,5.0,us,schematic
settle,tt_3v3_27c range_hi=1 tramp=1u,6.0,us,schematic
settle,ss_2v7_m40c range_hi=0 tramp=1u,7.9757,us,schematic
settle,ss_2v7_m40c range_hi=0 tramp=1u sample 4,8.3,us,schematic
match_out0,"tt_3v3_27c, 3sigma of 50 samples",-2.84,%,schematic
match_out0,"tt_3v3_27c, 3sigma of 50 samples",3.35,%,schematic
mismatch_mean,tt_3v3_27c sample 1,1.98,uA,schematic
mismatch_mean,tt_3v3_27c sample 2,2.06,uA,schematic
mismatch_mean,tt_3v3_27c sample 3,2.02,uA,schematic}
set datasheet_rows [lrange [split [string trim $datasheet_values] \n] 0 end]
set datasheet_head "row,where,value,unit,netlist\n"
write_raw datasheet values_ok.csv "$datasheet_head[join $datasheet_rows \n]\n"
write_raw datasheet values_reversed.csv "$datasheet_head[join [lreverse $datasheet_rows] \n]\n"
write_raw datasheet values_garbled.csv "$datasheet_head[join [lreplace $datasheet_rows 1 1 main_low,ss_2v7_m40c,1.8x26,uA,schematic] \n]\n"
write_raw datasheet values_layout.csv "$datasheet_head[join [lmap r $datasheet_rows { string map {,schematic ,layout} $r }] \n]\n"
write_raw datasheet values_unknown.csv "$datasheet_head[join [concat $datasheet_rows {nosuch,tt_3v3_27c,1,uA,schematic}] \n]\n"

# report_ok.json and its variants: low_limit judged main_low against 1.5 uA, noitem lacks settle's
# item, garbled is cut short
proc datasheet_report {{main_limit "at least 1.6, at most 2.4"} {with_settle 1}} {
    set items [list \
        "{\"name\": \"main_low\", \"status\": \"pass\", \"text\": \"2.2102 uA ($main_limit) at ff_3v6_125c; 3 values from 1.826 to 2.2102\"}" \
        {{"name": "drift_low", "status": "pass", "text": "0.5145 % (at most 3) at ss_2v7_m40c; 3 values from 0.4 to 0.5145"}} \
        {{"name": "model_low", "status": "fail", "text": "3 of 3 runs gave no value: no bench model; see /tmp/run/spec/model/tt_3v3_27c/run.log", "pending": "not built yet: the model"}}]
    lappend items {{"name": "match_out0", "status": "pass", "text": "3.35 % (at least -6, at most 6) at tt_3v3_27c, 3sigma of 50 samples; 2 values from -2.84 to 3.35"}}
    if {$with_settle} {
        lappend items {{"name": "settle", "status": "pass", "text": "8.3 us (at most 20) at ss_2v7_m40c range_hi=0 tramp=1u sample 4; 4 values from 5 to 8.3"}}
    }
    lappend items {{"name": "mismatch_mean", "status": "pass", "text": "2.06 uA (at least 1.6, at most 2.4) at tt_3v3_27c sample 2; 3 values from 1.98 to 2.06"}}
    set notes [list \
        {"mirror: simulated from the SPICE netlist, with no layout extracted"} \
        {"stretch row drift_low_stretch, met on the schematic: 0.5145 % (at most 1.5) at ss_2v7_m40c; 3 values from 0.4 to 0.5145"}]
    return "{\n \"version\": \"1.6c\",\n \"name\": \"iref\",\n \"verdict\": \"OPEN\",\n \"checks\": {\n  \"spec\": {\n   \"status\": \"fail\",\n   \"items\": \[\n    [join $items ",\n    "]\n   \],\n   \"notes\": \[\n    [join $notes ",\n    "]\n   \]\n  }\n }\n}\n"
}
write_raw datasheet report_ok.json [datasheet_report]
write_raw datasheet report_low_limit.json [datasheet_report "at least 1.5, at most 2.4"]
write_raw datasheet report_noitem.json [datasheet_report "at least 1.6, at most 2.4" 0]
write_raw datasheet report_garbled.json [string range [datasheet_report] 0 200]

# record/: inputs of tests/test_record.tcl (sweeps/record.tcl), a configuration whose crossing rows
# carry their own corners and conditions, and the rows it includes
set record_config {# rows with and without conditions, for tests/test_record.tcl
include = "tests/cases/record/limits.toml"

[[spec]]
name = "settle_ss_3v6"
figure = "startup.settle_us"
max = 20
corners = ["ss_2v7_m40c"]
at = {vdd = 3.6, tramp = ["1u", "100u"], range_hi = [0, 1]}

[[spec]]
name = "settle_ff_2v7"
figure = "startup.settle_us"
max = 20
corners = ["ff_3v6_125c"]
at = {vdd = 2.7, tramp = ["1u", "100u"]}

[[spec]]
name = "settle_ss_mismatch"
figure = "startup.settle_us"
max = 20
corners = ["ss_2v7_m40c"]
samples = 20
at = {tramp = ["1u", "100u"], range_hi = [0], vdd = [2.7, 3.6]}
}
set record_limits {# included rows, for tests/test_record.tcl
[[spec]]
name = "settle"
figure = "startup.settle_us"
max = 20
at = {tramp = ["1u", "100u"], range_hi = [0, 1]}

[[spec]]
name = "mismatch_mean"
figure = "mismatch.mean_ua"
min = 1.6
}
write_raw record config.toml $record_config
write_raw record limits.toml $record_limits
