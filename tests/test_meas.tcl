# ----------------------------------------------------------------------------
# test_meas.tcl  known answers of the measurement
# ----------------------------------------------------------------------------
# Known-answer tests of meas/iref_meas.tcl and meas/post.tcl.
#
#   tclsh tests/test_meas.tcl        (from the project root; exit 0 when all pass)
#
# Each check prints `ok   NAME` or `MISS NAME: why`; the last line is `N passed, N failed`.
# Inputs for post.tcl are the folders of tests/cases/, written by tests/cases/make_cases.tcl;
# in-memory signals for the library procedures are built below, each beside its answer.

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source meas/iref_meas.tcl

set passed 0
set failed 0
set pi [expr {acos(-1.0)}]

proc pass {name} {
    incr ::passed
    puts "ok   $name"
}

proc miss {name why} {
    incr ::failed
    puts "MISS $name: $why"
}

# near NAME SCRIPT WANT TOL: the script's number lies within TOL of WANT
proc near {name script want tol} {
    if {[catch {uplevel 1 $script} got]} { miss $name "error: $got"; return }
    if {![string is double -strict $got]} { miss $name "got '$got', not a number"; return }
    if {abs($got - $want) <= $tol} { pass $name } else { miss $name "got $got, want $want +- $tol" }
}

# same NAME SCRIPT WANT: the script returns exactly WANT (a string)
proc same {name script want} {
    if {[catch {uplevel 1 $script} got]} { miss $name "error: $got"; return }
    if {$got eq $want} { pass $name } else { miss $name "got '$got', want '$want'" }
}

# fails NAME SCRIPT ?PATTERN?: the script raises an error whose message matches PATTERN
proc fails {name script {pattern *}} {
    if {![catch {uplevel 1 $script} got]} { miss $name "no error, returned '$got'"; return }
    if {[string match -nocase $pattern $got]} { pass $name } else { miss $name "error '$got' does not match '$pattern'" }
}

# val SCRIPT: the script's result, or "error: ..." (a later check then reports the miss)
proc val {script} {
    if {[catch {uplevel 1 $script} r]} { return "error: $r" }
    return $r
}

# ---------------------------------------------------------------------------------------
# post.tcl runs

# post BENCH CASE -> dict rc out err figs (figs: name -> value of every `name = number` line)
proc post {bench case} {
    set errf [file join [pid_dir] stderr.txt]
    set rc [catch {exec [info nameofexecutable] meas/post.tcl $bench tests/cases/$case 2> $errf} out opts]
    if {$rc} {
        set code [dict get $opts -errorcode]
        set rc [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 99}]
    }
    set f [open $errf r]
    set err [string trim [read $f]]
    close $f
    set figs [dict create]
    foreach line [split $out \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> k v]} { dict set figs $k $v }
    }
    return [dict create rc $rc out $out err $err figs $figs]
}

proc pid_dir {} {
    set d [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] test_meas_[pid]]
    file mkdir $d
    return $d
}

# post_ok NAME BENCH CASE WANT ?ABSENT?: exit 0; each figure of WANT (name value tol) printed
# and near its value; every line with ' = ' is `name = number`, its name among WANT and DIAG;
# none of ABSENT printed.
proc post_ok {name bench case want {diag {}} {absent {}}} {
    set r [post $bench $case]
    if {[dict get $r rc] != 0} { miss $name "exit [dict get $r rc]: [dict get $r err]"; return }
    set figs [dict get $r figs]
    set names {}
    foreach {k v tol} $want {
        lappend names $k
        if {![dict exists $figs $k]} { miss "$name $k" "not printed"; continue }
        set got [dict get $figs $k]
        if {![string is double -strict $got] || abs($got - $v) > $tol} {
            miss "$name $k" "got $got, want $v +- $tol"
        } else {
            pass "$name $k"
        }
    }
    set stray {}
    foreach line [split [dict get $r out] \n] {
        if {[string first " = " $line] < 0} { continue }
        if {![regexp {^([a-z][a-z0-9_]*) = ([-+0-9.eE]+)$} $line -> k v] || ![iref_meas::isnum $v]} {
            lappend stray $line
        } elseif {$k ni $names && $k ni $diag} {
            lappend stray $line
        }
    }
    if {[llength $stray]} { miss "$name output" "unexpected lines: [join $stray {; }]" } else { pass "$name output" }
    foreach k $absent {
        if {[dict exists $figs $k]} { miss "$name no $k" "printed [dict get $figs $k]" } else { pass "$name no $k" }
    }
    return $r
}

# post_fails NAME BENCH CASE PATTERN: exit non-zero, one line on stderr matching PATTERN,
# nothing with ' = ' on stdout
proc post_fails {name bench case {pattern *}} {
    set r [post $bench $case]
    set err [dict get $r err]
    if {[dict get $r rc] == 0} {
        miss $name "exit 0, printed: [string map {\n {; }} [dict get $r out]]"
    } elseif {[string first " = " [dict get $r out]] >= 0} {
        miss $name "printed a figure: [dict get $r out]"
    } elseif {$err eq "" || [llength [split $err \n]] != 1} {
        miss $name "stderr is not one line: '$err'"
    } elseif {![string match -nocase $pattern $err]} {
        miss $name "stderr '$err' does not match '$pattern'"
    } else {
        pass $name
    }
}

# post_note NAME BENCH CASE PATTERN: some stdout line matches PATTERN and holds no ' = '
proc post_note {name bench case pattern} {
    set r [post $bench $case]
    foreach line [split [dict get $r out] \n] {
        if {[string match $pattern $line] && [string first " = " $line] < 0} { pass $name; return }
    }
    miss $name "no line like '$pattern' in: [string map {\n {; }} [dict get $r out]]"
}

# ---------------------------------------------------------------------------------------
# Signal builders

proc range_list {a b step} {
    set l {}
    for {set k 0} {$a + $k * $step <= $b + 1e-9 * abs($step)} {incr k} { lappend l [expr {$a + $k * $step}] }
    return $l
}

# A start-up run: ts 0..tend in steps dt, the rail ramps 0 -> vtop over tramp, then holds at
# railmax (vtop unless given); y from the lambda {t} -> y.
proc run {tend dt vtop tramp ylam {railmax ""}} {
    if {$railmax eq ""} { set railmax $vtop }
    set ts {}; set rail {}; set ys {}
    set n [expr {int(round($tend / $dt))}]
    for {set k 0} {$k <= $n} {incr k} {
        set t [expr {$k * $dt}]
        lappend ts $t
        lappend rail [expr {min($railmax, $vtop * $t / $tramp)}]
        lappend ys [apply $ylam $t]
    }
    return [list $ts $rail $ys]
}

# Loop gain A0 / prod(1 + j f/p) at frequencies fs, with a sign
proc loop {fs a0 poles {sign 1}} {
    set re {}; set im {}
    foreach f $fs {
        set r [expr {$sign * double($a0)}]
        set i 0.0
        foreach p $poles {
            set d [expr {1.0 + ($f / $p) ** 2}]
            set nr [expr {($r + $i * $f / $p) / $d}]
            set i [expr {($i - $r * $f / $p) / $d}]
            set r $nr
        }
        lappend re $r
        lappend im $i
    }
    return [list $re $im]
}

# The exact crossing of |T| = 1 and its phase margin for A0 / prod(1 + j f/p), by bisection
proc exact_pm {a0 poles} {
    set lo 1.0
    set hi 1e12
    for {set k 0} {$k < 200} {incr k} {
        set f [expr {sqrt($lo * $hi)}]
        set m2 1.0
        foreach p $poles { set m2 [expr {$m2 * (1.0 + ($f / $p) ** 2)}] }
        if {$a0 * $a0 / $m2 > 1.0} { set lo $f } else { set hi $f }
    }
    set ph 0.0
    foreach p $poles { set ph [expr {$ph + atan($f / $p) * 180.0 / $::pi}] }
    return [list [expr {180.0 - $ph}] $f]
}

# The exact gain margin: -20 log10 |T| where the phase is -180 deg
proc exact_gm {a0 poles} {
    set lo 1.0
    set hi 1e12
    for {set k 0} {$k < 200} {incr k} {
        set f [expr {sqrt($lo * $hi)}]
        set ph 0.0
        foreach p $poles { set ph [expr {$ph + atan($f / $p) * 180.0 / $::pi}] }
        if {$ph < 180.0} { set lo $f } else { set hi $f }
    }
    set m2 1.0
    foreach p $poles { set m2 [expr {$m2 * (1.0 + ($f / $p) ** 2)}] }
    return [expr {10.0 * log10($m2) - 20.0 * log10($a0)}]
}

set fgrid {}
for {set k 0} {$k <= 180} {incr k} { lappend fgrid [expr {pow(10.0, $k / 20.0)}] }

# The checks, in one catch: a check script that breaks counts as a miss, and the tally is
# still printed.
if {[catch {

# =======================================================================================
puts "--- numbers and tables"

same "isnum e-notation" {iref_meas::isnum 1.2345e-06} 1
same "isnum plain" {iref_meas::isnum -.5} 1
same "isnum nan" {iref_meas::isnum nan} 0
same "isnum inf" {iref_meas::isnum Inf} 0
same "isnum 1e999" {iref_meas::isnum 1e999} 0
same "isnum hex" {iref_meas::isnum 0x10} 0
same "isnum text" {iref_meas::isnum 2u} 0

set tab [val {iref_meas::read_table tests/cases/stb_ok/stb.txt}]
same "read_table complex pair keys" {dict keys $tab} {frequency T.re T.im}
same "read_table rows" {llength [dict get $tab frequency]} 181
near "read_table first T.im" {lindex [dict get $tab T.im] 0} -1.000998999 1e-9
same "col ignores case" {llength [iref_meas::col $tab t.re]} 181
fails "col missing" {iref_meas::col $tab vout0 stb.txt} "missing column vout0*"
set tab [val {iref_meas::read_table tests/cases/main_ok/main.txt}]
same "read_table columns" {dict keys $tab} {time iout0 iout1 iout2 iout3 vout0 vout1 vout2 vout3 kick sense}
same "read_table main rows" {llength [dict get $tab time]} 201
near "read_table last time" {lindex [dict get $tab time] end} 40e-6 1e-15
same "read_table crlf" {llength [dict get [iref_meas::read_table tests/cases/tables/crlf.txt] b]} 3
fails "read_table missing file" {iref_meas::read_table tests/cases/main_nofile/main.txt} "missing file*"
fails "read_table empty" {iref_meas::read_table tests/cases/main_empty/main.txt} "empty table*"
fails "read_table header only" {iref_meas::read_table tests/cases/main_headeronly/main.txt} "*header without rows*"
fails "read_table text field" {iref_meas::read_table tests/cases/main_garbled/main.txt} "*line 50*abc*not a number*"
fails "read_table short row" {iref_meas::read_table tests/cases/main_short/main.txt} "*line 11: 10 fields*"
fails "read_table nan" {iref_meas::read_table tests/cases/main_nan/main.txt} "*nan*not a number*"
fails "read_table inf" {iref_meas::read_table tests/cases/main_inf/main.txt} "*inf*not a number*"
fails "read_table hex" {iref_meas::read_table tests/cases/tables/hex.txt} "*0x10*not a number*"
fails "read_table no header" {iref_meas::read_table tests/cases/tables/novecnames.txt} "*not a column name*"
fails "read_table blank line inside" {iref_meas::read_table tests/cases/tables/blankline.txt} "*blank line*"
fails "read_table name three times" {iref_meas::read_table tests/cases/tables/triple.txt} "*appears 3 times*"

set par [val {iref_meas::read_par tests/cases/main_ok/main.par}]
near "read_par value" {dict get $par t_high_b} 20e-6 0
same "read_par keys" {dict size $par} 8
fails "read_par missing key" {iref_meas::par [iref_meas::read_par tests/cases/main_nopar/main.par] t_off_b main.par} "missing par key t_off_b*"
fails "read_par not a number" {iref_meas::read_par tests/cases/main_badpar/main.par} "*4u*not a number*"
fails "read_par key twice" {iref_meas::read_par tests/cases/tables/dup.par} "*vref given twice*"
fails "read_par missing file" {iref_meas::read_par tests/cases/main_noparfile/main.par} "missing file*"

# =======================================================================================
puts "--- interp"

near "interp decreasing 1.5" {iref_meas::interp {3 2 1 0} {30 25 10 0} 1.5} 17.5 1e-12
near "interp decreasing 2.5" {iref_meas::interp {3 2 1 0} {30 25 10 0} 2.5} 27.5 1e-12
near "interp decreasing at the top" {iref_meas::interp {3 2 1 0} {30 25 10 0} 3} 30 1e-12
near "interp increasing" {iref_meas::interp {0 1 2} {0 10 40} 1.5} 25 1e-12
near "interp end written short" {iref_meas::interp {2.7 3.15 3.5999999999} {1 2 3} 3.6} 3 1e-9
fails "interp above" {iref_meas::interp {3 2 1 0} {30 25 10 0} 3.5} "*outside*"
fails "interp below" {iref_meas::interp {3 2 1 0} {30 25 10 0} -0.1} "*outside*"
fails "interp not monotonic" {iref_meas::interp {0 2 1 3} {0 1 2 3} 1.5} "*not monotonic*"
fails "interp unequal lists" {iref_meas::interp {0 1 2} {0 1} 1} "*unequal*"
fails "interp text" {iref_meas::interp {0 1 x} {0 1 2} 0.5} "*not a number*"

# =======================================================================================
puts "--- avg_window"

# y = 2t + 1 over [2.5, 7.25]: 2 * 4.875 + 1 = 10.75 (ends between samples)
set ts [range_list 0 10 1]
set ys {}
foreach t $ts { lappend ys [expr {2 * $t + 1}] }
near "avg_window ramp" {iref_meas::avg_window $ts $ys 2.5 7.25} 10.75 1e-12
set tus {}
foreach t $ts { lappend tus [expr {$t * 1e-6}] }
near "avg_window ramp in us" {iref_meas::avg_window $tus $ys 2.5e-6 7.25e-6} 10.75 1e-9
near "avg_window whole run" {iref_meas::avg_window $ts $ys 0 10} 11 1e-12
# uneven steps, y = t over [0, 10]: 5
near "avg_window uneven steps" {iref_meas::avg_window {0 1 3 6 10} {0 1 3 6 10} 0 10} 5 1e-12
# a step 0 -> 1 over 4..4.001 averaged over [2, 10]: (0.0005 + 5.999) / 8
near "avg_window step" {iref_meas::avg_window {0 2 4 4.001 10} {0 0 0 1 1} 2 10} [expr {(0.0005 + 5.999) / 8}] 1e-12
fails "avg_window ta = tb" {iref_meas::avg_window $ts $ys 3 3} "*not before*"
fails "avg_window ta > tb" {iref_meas::avg_window $ts $ys 7 3} "*not before*"
fails "avg_window past the end" {iref_meas::avg_window $ts $ys 5 10.5} "*outside*"
fails "avg_window before the start" {iref_meas::avg_window $ts $ys -1 5} "*outside*"
fails "avg_window time backwards" {iref_meas::avg_window [lreverse $ts] $ys 2 5} "*backwards*"
same "window_points ends and samples" {iref_meas::window_points {0 1 2 3} {0 10 20 30} 0.5 2.5} {{0.5 5.0} {1 10} {2 20} {2.5 25.0}}

# =======================================================================================
puts "--- span_pct"

# y = 1 - 1e-4 (x - 40)^2 on -40..125: max 1 at 40, min 0.2775 at 125, y(-40) 0.36, y(27) 0.9831
set xs [range_list -40 125 1]
set ys {}
foreach x $xs { lappend ys [expr {1 - 1e-4 * ($x - 40) ** 2}] }
near "span_pct parabola at 27" {iref_meas::span_pct $xs $ys 27} [expr {72.25 / 0.9831}] 1e-6
near "span_pct parabola at the hot end" {iref_meas::span_pct $xs $ys 125} [expr {72.25 / 0.2775}] 1e-6
near "span_pct parabola at the cold end" {iref_meas::span_pct $xs $ys -40} [expr {72.25 / 0.36}] 1e-6
near "span_pct parabola reversed" {iref_meas::span_pct [lreverse $xs] [lreverse $ys] 27} [expr {72.25 / 0.9831}] 1e-6
# between samples: 27.5 -> 1 - 1e-4 * 12.5^2 by the chord of 27 and 28 (0.9831, 0.9856)
near "span_pct xref between samples" {iref_meas::span_pct $xs $ys 27.5} [expr {72.25 / 0.98435}] 1e-6
fails "span_pct xref outside" {iref_meas::span_pct $xs $ys 130} "*outside*"
fails "span_pct y(xref) = 0" {iref_meas::span_pct {0 1 2} {0 1 2} 0} "*is 0*"

# =======================================================================================
puts "--- comp_pct"

# i = 2 uA (1 + 0.01 (v - 1.5)) over 0.5..1.6 V: 0.9 % at 0.6 V (1.0 % at 0.5 V, outside)
set vs [range_list 0.5 1.6 0.05]
set is {}
foreach v $vs { lappend is [expr {2e-6 * (1 + 0.01 * ($v - 1.5))}] }
near "comp_pct line, vref at the top" {iref_meas::comp_pct $vs $is 1.5 0.6 1.5} 0.9 1e-9
near "comp_pct vlo between samples" {iref_meas::comp_pct $vs $is 1.5 0.62 1.5} 0.88 1e-9
near "comp_pct reversed sweep" {iref_meas::comp_pct [lreverse $vs] [lreverse $is] 1.5 0.6 1.5} 0.9 1e-9
near "comp_pct vref at the bottom" {iref_meas::comp_pct $vs $is 0.6 0.6 1.5} [expr {100 * 0.009 / 0.991}] 1e-9
# deviations of unequal size and sign at 1.0 V and 0.6 V: the larger counts, either way round
foreach {tag d10 d06 want} {"+0.5 at 1.0, -0.3 at 0.6" 0.005 -0.003 0.5 "-0.5 at 1.0, +0.3 at 0.6" -0.005 0.003 0.5
                            "+0.3 at 1.0, -0.5 at 0.6" 0.003 -0.005 0.5 "-0.3 at 1.0, +0.5 at 0.6" -0.003 0.005 0.5} {
    set is2 {}
    foreach v $vs {
        set d [expr {abs($v - 1.0) < 1e-9 ? $d10 : (abs($v - 0.6) < 1e-9 ? $d06 : 0.0)}]
        lappend is2 [expr {2e-6 * (1 + $d)}]
    }
    near "comp_pct worst of $tag" {iref_meas::comp_pct $vs $is2 1.5 0.6 1.5} $want 1e-9
}
set vs7 [range_list 0.7 1.5 0.05]
set is7 {}
foreach v $vs7 { lappend is7 [expr {2e-6 * (1 + 0.01 * ($v - 1.5))}] }
fails "comp_pct sweep stops at 0.7 V" {iref_meas::comp_pct $vs7 $is7 1.5 0.6 1.5} "*0.6 lies outside*"
fails "comp_pct vlo above vhi" {iref_meas::comp_pct $vs $is 1.5 1.5 0.6} "*not below*"

# =======================================================================================
puts "--- worst and in_window"

same "worst 1 3 2" {iref_meas::worst {1 3 2}} 3
same "worst 3 1 2" {iref_meas::worst {3 1 2}} 3
same "worst 2 1 3" {iref_meas::worst {2 1 3}} 3
same "worst negatives -5 -2" {iref_meas::worst {-5 -2}} -2
same "worst negatives -2 -5" {iref_meas::worst {-2 -5}} -2
fails "worst of nothing" {iref_meas::worst {}} "*at least 1*"
fails "worst of text" {iref_meas::worst {1 x}} "*not a number*"
same "in_window inside" {iref_meas::in_window {0.7 1.0} 0.6 1.5} 1
same "in_window at the edges" {iref_meas::in_window {0.6 1.5} 0.6 1.5} 1
same "in_window above" {iref_meas::in_window {0.7 1.6} 0.6 1.5} 0
same "in_window below" {iref_meas::in_window {0.59 1.0} 0.6 1.5} 0
fails "in_window of nothing" {iref_meas::in_window {} 0.6 1.5}

# =======================================================================================
puts "--- settle (design review DR7)"

# Rail 0 -> 3.3 V over 10 us: t0 at 2.699 V is 8.178788 us.
set t0 [expr {2.699 / 3.3 * 10e-6}]
# settled at 1 us, long before t0: 0
lassign [run 60e-6 20e-9 3.3 10e-6 {t {expr {$t < 1e-6 ? 0.0 : 2e-6}}}] ts rail ys
near "settle before t0 gives 0" {iref_meas::settle $ts $rail $ys 3.3 1 50e-6 60e-6} 0 0
# a step at t0 + 5 us: 5 us (the crossing lies within one 20 ns step after it)
lassign [run 60e-6 20e-9 3.3 10e-6 [list t [list expr "\$t < $t0 + 5e-6 ? 0.0 : 2e-6"]]] ts rail ys
near "settle step at t0 + 5 us" {expr {[iref_meas::settle $ts $rail $ys 3.3 1 50e-6 60e-6] * 1e6}} 5.0 0.05
# the same step seen from a 2.7 V threshold at 3.6 V: t0 = 2.699 / 3.6 * 10 us, not vdd-based
lassign [run 60e-6 20e-9 3.6 10e-6 {t {expr {$t < 12e-6 ? 0.0 : 2e-6}}}] ts rail ys
near "settle threshold is min(2.7, vdd) at 3.6 V" {expr {[iref_meas::settle $ts $rail $ys 3.6 1 50e-6 60e-6] * 1e6}} [expr {12.0 - 2.699 / 3.6 * 10}] 0.025
# an exponential approach, tau 1 us from t0: ln(100) us
set lam [list t [list expr "\$t < $t0 ? 0.0 : 2e-6 * (1 - exp(-(\$t - $t0) / 1e-6))"]]
lassign [run 60e-6 20e-9 3.3 10e-6 $lam] ts rail ys
near "settle exponential tau 1 us" {expr {[iref_meas::settle $ts $rail $ys 3.3 1 50e-6 60e-6] * 1e6}} [expr {log(100)}] 0.01
# undershoot and overshoot of the same size: both ln(50) tau after t0
set lu [list t [list expr "\$t < $t0 ? 1e-6 : 2e-6 * (1 - 0.5 * exp(-(\$t - $t0) / 1e-6))"]]
set lo [list t [list expr "\$t < $t0 ? 3e-6 : 2e-6 * (1 + 0.5 * exp(-(\$t - $t0) / 1e-6))"]]
lassign [run 60e-6 20e-9 3.3 10e-6 $lu] ts rail ys
set su [val {expr {[iref_meas::settle $ts $rail $ys 3.3 1 50e-6 60e-6] * 1e6}}]
lassign [run 60e-6 20e-9 3.3 10e-6 $lo] ts rail ys
set so [val {expr {[iref_meas::settle $ts $rail $ys 3.3 1 50e-6 60e-6] * 1e6}}]
near "settle undershoot" {set su} [expr {log(50)}] 0.01
near "settle overshoot gives the same" {set so} $su 0.001
# vdd 2.7 V, the rail reaches 2.7 V only at the end of its 100 us ramp; step at 105 us:
# t0 is the ramp's end (2.699 V at 99.963 us), so 5 us
lassign [run 160e-6 10e-9 2.7 100e-6 {t {expr {$t < 105e-6 ? 0.0 : 2e-6}}}] ts rail ys
near "settle at vdd 2.7 V, t0 is the ramp's end" {expr {[iref_meas::settle $ts $rail $ys 2.7 1 150e-6 160e-6] * 1e6}} 5.0 0.05
# a run that never settles: 1 % a us of creep to the end
lassign [run 60e-6 20e-9 3.3 10e-6 {t {expr {2e-6 * (1 + 0.01 * $t / 1e-6)}}}] ts rail ys
fails "settle never settles" {iref_meas::settle $ts $rail $ys 3.3 1 50e-6 60e-6} "*never settles*"
# a rail that stops at 2.69 V with vdd 2.7 V
lassign [run 60e-6 20e-9 2.7 10e-6 {t {expr {2e-6}}} 2.69] ts rail ys
fails "settle rail stops at 2.69 V" {iref_meas::settle $ts $rail $ys 2.7 1 50e-6 60e-6} "*rail never reaches*"
lassign [run 60e-6 20e-9 3.3 10e-6 {t {expr {2e-6}}}] ts rail ys
fails "settle final window reversed" {iref_meas::settle $ts $rail $ys 3.3 1 60e-6 50e-6} "*not before*"

# =======================================================================================
puts "--- settle_from and excursion_pct"

# wave TEND STEP LAMBDA -> {ts ys}, y = LAMBDA(t) every STEP from 0 to TEND
proc wave {tend step lam} {
    set ts {}
    set ys {}
    for {set k 0} {$k * $step <= $tend * (1 + 1e-12)} {incr k} {
        set t [expr {$k * $step}]
        lappend ts $t
        lappend ys [apply $lam $t]
    }
    return [list $ts $ys]
}

# 2 uA, a step to 10 uA at 10 us approached with tau 1 us: in 1 % of 10 uA after ln(80) us
lassign [wave 40e-6 20e-9 {t {expr {$t < 10e-6 ? 2e-6 : 10e-6 - 8e-6 * exp(-($t - 10e-6) / 1e-6)}}}] ts ys
near "settle_from rising step" {expr {[iref_meas::settle_from $ts $ys 10e-6 10e-6 1 40e-6] * 1e6}} [expr {log(80)}] 0.005
# the same falling to 2 uA: in 1 % of 2 uA after ln(400) us
lassign [wave 40e-6 20e-9 {t {expr {$t < 10e-6 ? 10e-6 : 2e-6 + 8e-6 * exp(-($t - 10e-6) / 1e-6)}}}] ts ys
near "settle_from falling step" {expr {[iref_meas::settle_from $ts $ys 10e-6 2e-6 1 40e-6] * 1e6}} [expr {log(400)}] 0.005
near "settle_from band of 2 %" {expr {[iref_meas::settle_from $ts $ys 10e-6 2e-6 2 40e-6] * 1e6}} [expr {log(200)}] 0.005
# already inside the band from t0 on: 0
near "settle_from settled from the start" {iref_meas::settle_from $ts $ys 35e-6 2e-6 1 40e-6} 0 0
# a value that ends 5 % off its reference never settles
fails "settle_from never settles" {iref_meas::settle_from $ts $ys 10e-6 1.9e-6 1 40e-6} "*never settles*"
fails "settle_from window past the data" {iref_meas::settle_from $ts $ys 10e-6 2e-6 1 50e-6} "*outside the data*"
fails "settle_from reference 0" {iref_meas::settle_from $ts $ys 10e-6 0 1 40e-6} "*reference value is 0*"

# a bump to 12 uA above a 2..10 uA span: 20 % of 10 uA; a dip to 1 uA below it: 50 % of 2 uA
lassign [wave 10e-6 0.1e-6 {t {expr {abs($t - 3e-6) < 1e-9 ? 12e-6 : (abs($t - 6e-6) < 1e-9 ? 1e-6 : 5e-6)}}}] ts ys
near "excursion_pct above the span" {iref_meas::excursion_pct $ts $ys 0 4e-6 2e-6 10e-6} 20 1e-9
near "excursion_pct below the span" {iref_meas::excursion_pct $ts $ys 5e-6 10e-6 2e-6 10e-6} 50 1e-9
near "excursion_pct worst of both" {iref_meas::excursion_pct $ts $ys 0 10e-6 2e-6 10e-6} 50 1e-9
near "excursion_pct inside the span" {iref_meas::excursion_pct $ts $ys 7e-6 10e-6 2e-6 10e-6} 0 0
fails "excursion_pct bounds reversed" {iref_meas::excursion_pct $ts $ys 0 10e-6 10e-6 2e-6} "*bounds*"

# =======================================================================================
puts "--- phase_margin"

# two poles, 1 kHz and 1 MHz, A0 1000: no -180 deg crossing
lassign [exact_pm 1000 {1e3 1e6}] pm2 ugf2
lassign [loop $fgrid 1000 {1e3 1e6}] re im
set r [val {iref_meas::phase_margin $fgrid $re $im}]
near "phase_margin two-pole PM" {dict get $r pm_deg} $pm2 0.5
near "phase_margin two-pole UGF (kHz)" {expr {[dict get $r ugf_hz] / 1e3}} [expr {$ugf2 / 1e3}] [expr {0.01 * $ugf2 / 1e3}]
same "phase_margin two-pole gain margin" {dict get $r gm_db} none
# three poles, 1 kHz, 1 MHz, 5 MHz: the phase passes -180 deg (atan2 wraps there)
lassign [exact_pm 1000 {1e3 1e6 5e6}] pm3 ugf3
lassign [loop $fgrid 1000 {1e3 1e6 5e6}] re im
set r [val {iref_meas::phase_margin $fgrid $re $im}]
near "phase_margin three-pole PM" {dict get $r pm_deg} $pm3 0.5
near "phase_margin three-pole GM" {dict get $r gm_db} [exact_gm 1000 {1e3 1e6 5e6}] 0.2
# an unstable loop (poles 1 kHz, 20 kHz, 50 kHz): a negative margin, not a wrapped one
lassign [exact_pm 1000 {1e3 2e4 5e4}] pmu
lassign [loop $fgrid 1000 {1e3 2e4 5e4}] re im
near "phase_margin unstable loop is negative" {dict get [iref_meas::phase_margin $fgrid $re $im] pm_deg} $pmu 0.5
# positive feedback at DC (phase +180 at the lowest frequency): refused
lassign [loop $fgrid 1000 {1e3 1e6} -1] re im
fails "phase_margin positive feedback at DC fails" {iref_meas::phase_margin $fgrid $re $im} "*positive feedback*"
# |T| never reaches 1 inside the sweep
set f5 [lrange $fgrid 0 100]
lassign [loop $f5 1000 {1e3}] re im
fails "phase_margin no crossing" {iref_meas::phase_margin $f5 $re $im} "*never crosses 1*"
# |T| below 1 at the lowest frequency
lassign [loop $fgrid 0.5 {1e3}] re im
fails "phase_margin |T(f0)| below 1" {iref_meas::phase_margin $fgrid $re $im} "*below 1*"
# three crossings (down, up, down) with margins 80 and 30 deg, in both orders:
# |T| in dB and phase given on 1 Hz .. 1 MHz, crossings at 1 kHz and 100 kHz (and 10 kHz up)
proc crossing_loop {ph1 ph2} {
    set fs {}; set re {}; set im {}
    for {set k 0} {$k <= 60} {incr k} {
        set lf [expr {$k / 10.0}]
        # 20 dB at 1 Hz falling to 0 dB at 1 kHz, -10 dB at 3.16 kHz, back to 0 dB at 10 kHz,
        # +10 dB at 31.6 kHz, 0 dB at 100 kHz, -20 dB at 1 MHz
        if {$lf <= 3.5} { set db [expr {20 - 20 * $lf / 3.0}] } elseif {$lf <= 4.5} {
            set db [expr {-10 + 20 * ($lf - 3.5)}] } else { set db [expr {10 - 20 * ($lf - 4.5)}] }
        # phase -10 deg at 1 Hz, ph1 around 1 kHz, ph2 around 100 kHz
        if {$lf <= 2} { set ph [expr {-10 + ($ph1 + 10) * $lf / 2.0}] } elseif {$lf <= 3.5} {
            set ph $ph1 } elseif {$lf <= 4.5} { set ph [expr {$ph1 + ($ph2 - $ph1) * ($lf - 3.5)}] } else {
            set ph $ph2 }
        set m [expr {pow(10.0, $db / 20.0)}]
        lappend fs [expr {pow(10.0, $lf)}]
        lappend re [expr {$m * cos($ph * $::pi / 180)}]
        lappend im [expr {$m * sin($ph * $::pi / 180)}]
    }
    return [list $fs $re $im]
}
set r [val {iref_meas::phase_margin {*}[crossing_loop -100 -150]}]
near "phase_margin smallest of 80 then 30 deg" {dict get $r pm_deg} 30 1e-6
near "phase_margin its UGF (100 kHz)" {dict get $r ugf_hz} 1e5 1
set r [val {iref_meas::phase_margin {*}[crossing_loop -150 -100]}]
near "phase_margin smallest of 30 then 80 deg" {dict get $r pm_deg} 30 1e-6
near "phase_margin its UGF (1 kHz)" {dict get $r ugf_hz} 1e3 0.01

# =======================================================================================
puts "--- post.tcl main, ratio, quiescent, mismatch"

set mdiag {vout_low_min_v vout_low_max_v vout_high_min_v vout_high_max_v}
post_ok "main" main main_ok {
    ilow_ua 2.01 1e-6 ihigh_ua 10.025 1e-6 ioff_na 5.5 1e-6
    vout_low_min_v 0.9 1e-9 vout_low_max_v 1.2 1e-9 vout_high_min_v 0.8 1e-9 vout_high_max_v 1.4 1e-9
}
# vout2 at 1.62 V in the high window: no ihigh_ua, the low and off states still printed
post_ok "main window (high)" main main_window {ilow_ua 2.01 1e-6 ioff_na 5.5 1e-6} $mdiag {ihigh_ua}
post_note "main window line" main main_window "window: vout2 1.62 V *high window*: no figure"
# one sample of vout3 at 1.55 V inside the low window: no ilow_ua
post_ok "main window (one sample)" main main_spike {ihigh_ua 10.025 1e-6 ioff_na 5.5 1e-6} $mdiag {ilow_ua}
post_note "main window line at 7 us" main main_spike "window: vout3 1.55 V at time 7e-06 s (low window)*: no figure"
# va at 0.2 V in the low window: not started, no ilow_ua
# the stalled core of design review R4 (VA below V3, 0.849 uA): no ilow_ua
post_ok "main stalled core" main main_stalled {ihigh_ua 10.025 1e-6 ioff_na 5.5 1e-6} $mdiag {ilow_ua}
post_note "main stalled line" main main_stalled "not started: va - v3 -20 mV*low window*: no figure"
# the kick still on in the low window: no ilow_ua, whatever the current
post_ok "main kick on" main main_kickon {ihigh_ua 10.025 1e-6 ioff_na 5.5 1e-6} $mdiag {ilow_ua}
post_note "main kick-on line" main main_kickon "not started: the start-up still kicks (kick 3.3 V*low window): no figure"
post_ok "ratio" ratio ratio_ok [list ratio [expr {40.1 / 8.04}] 1e-6]
post_ok "ratio window" ratio ratio_window {} {} {ratio}
# started, but the low range at 2.613 uA lies beyond main's band: no ratio
post_ok "ratio beyond the band" ratio ratio_band {} {} {ratio}
post_note "ratio band line" ratio ratio_band "band: the four-output mean 2.613 uA*low window*1.6..2.4 uA: no figure"
post_ok "quiescent" quiescent quiescent_ok {iq_ua 25 1e-6 vout_min_v 1.0 1e-9 vout_max_v 1.3 1e-9}
post_ok "mismatch" mismatch mismatch_ok {
    dev0_pct 1 1e-6 dev1_pct -1 1e-6 dev2_pct 2.5 1e-6 dev3_pct -2.5 1e-6 mean_ua 2.0 1e-9
    ratio0_dev_pct 1 1e-6 ratio1_dev_pct -1 1e-6 ratio2_dev_pct 4 1e-6 ratio3_dev_pct -2 1e-6
    ratio_sum 5.027125 1e-6 ratio_sum_dev_pct 0.5425 1e-6
}
# the high range outside main's band: the low-range figures alone
post_ok "mismatch high range outside the band" mismatch mismatch_highband {
    dev0_pct 1 1e-6 dev1_pct -1 1e-6 dev2_pct 2.5 1e-6 dev3_pct -2.5 1e-6 mean_ua 2.0 1e-9
} {} {ratio0_dev_pct ratio_sum ratio_sum_dev_pct}
post_note "mismatch high band line" mismatch mismatch_highband "band: the four-output mean 13 uA*high sample window*: no figure"
post_fails "mismatch without t_high_b" mismatch mismatch_nohigh "*missing par key t_high_b*"

puts "--- post.tcl drift, line"

set dh [expr {100 * 0.01 / 1.001095}]
post_ok "drift" drift drift_ok [list drift_low_pct 3.3 1e-6 drift_high_pct $dh 1e-6 \
    ilow_ref_ua 2.0 1e-9 ihigh_ref_ua 10.01095 1e-6]
post_ok "drift, sweep run hot to cold" drift drift_reversed [list drift_low_pct 3.3 1e-6 drift_high_pct $dh 1e-6 \
    ilow_ref_ua 2.0 1e-9 ihigh_ref_ua 10.01095 1e-6]
post_ok "drift, low range stalled cold" drift drift_coldstall [list drift_high_pct $dh 1e-6 ihigh_ref_ua 10.01095 1e-6] \
    {} {drift_low_pct ilow_ref_ua}
post_note "drift not-started line" drift drift_coldstall "not started: va - v3 -300 mV at temp -40 (low range): no figure"
# the bypass up in a reading window: no figure of that range; 0.26 V passes and 0.28 V does not
# against bp_max 0.27 V; the worst point (2.7 V at -40 C, not 1.0 V at -35 C) named either way
foreach case {drift_bypass drift_bypass_reversed} {
    post_ok "$case: high range alone" drift $case [list drift_high_pct $dh 1e-6 ihigh_ref_ua 10.01095 1e-6] \
        {} {drift_low_pct ilow_ref_ua}
    post_note "$case line" drift $case "bypass: bp 2.7 V at temp -40 (low range) above bp_max 0.27 V*: no figure"
}
post_ok "drift, bypass up hot in the high range" drift drift_bypass_high [list drift_low_pct 3.3 1e-6 ilow_ref_ua 2.0 1e-9] \
    {} {drift_high_pct ihigh_ref_ua}
post_note "drift bypass high line" drift drift_bypass_high "bypass: bp 0.28 V at temp 125 (high range) above bp_max 0.27 V*: no figure"
post_fails "drift without the bypass columns" drift drift_nobp "*bp_l*"
post_fails "drift without bp_max" drift drift_nobpmax "*missing par key bp_max*"
post_ok "line" line line_ok {
    line_low_pct 0.09 1e-6 line_high_pct 0.072 1e-6
    dvab_low_2v7_mv -0.03 1e-9 dvab_low_3v6_mv 0.06 1e-9 dvab_high_2v7_mv 0.12 1e-9 dvab_high_3v6_mv -0.06 1e-9
}
# swept to 3.5 V only: the 3.6 V pair left out, the rest printed (0.08 % over 2.7..3.5 V)
post_ok "line short of 3.6 V" line line_short {
    line_low_pct 0.08 1e-6 line_high_pct 0.072 1e-6 dvab_low_2v7_mv -0.03 1e-9 dvab_high_2v7_mv 0.12 1e-9
} {} {dvab_low_3v6_mv dvab_high_3v6_mv}
# the stalled core of design review R4 in the low range: no low figures, the high ones printed
post_ok "line stalled core" line line_stalled {
    line_high_pct 0.072 1e-6 dvab_high_2v7_mv 0.12 1e-9 dvab_high_3v6_mv -0.06 1e-9
} {} {line_low_pct dvab_low_2v7_mv dvab_low_3v6_mv}
post_note "line stalled line" line line_stalled "not started: va - v3 -20 mV at vdd *(low range): no figure"
# started, but at 0.849 uA, below main's band: no low figures
post_ok "line below the band" line line_band {
    line_high_pct 0.072 1e-6 dvab_high_2v7_mv 0.12 1e-9 dvab_high_3v6_mv -0.06 1e-9
} {} {line_low_pct dvab_low_2v7_mv}
post_note "line band line" line line_band "band: the four-output mean 0.84* uA at vdd * (low range) lies outside main's low band 1.6..2.4 uA: no figure"

puts "--- post.tcl compliance, startup, stb, psr, sequence"

post_ok "compliance worst in table 1" compliance compliance_a {
    comp_low_pct 0.9 1e-9 comp_high_pct 0.72 1e-9
    rout_low_1_mohm 50 1e-6 rout_low_2_mohm 125 1e-6 rout_high_1_mohm 12.5 1e-6 rout_high_2_mohm 20 1e-6
}
post_ok "compliance worst in table 2" compliance compliance_b {
    comp_low_pct 0.9 1e-9 comp_high_pct 0.72 1e-9
    rout_low_1_mohm 125 1e-6 rout_low_2_mohm 50 1e-6 rout_high_1_mohm 20 1e-6 rout_high_2_mohm 12.5 1e-6
}
post_fails "compliance tables 1 and 3, no 2" compliance compliance_gap "*numbered 1, 3*"
post_fails "compliance without a high table" compliance compliance_nohigh "*compliance_high_1.txt*"
post_fails "compliance sweep from 0.7 V" compliance compliance_short "*0.6 lies outside*"
# started, but the low output at 0.849 uA: no low figures, the high ones printed
post_ok "compliance below the band" compliance compliance_band {
    comp_high_pct 0.45 1e-9 rout_high_1_mohm 20 1e-6
} {} {comp_low_pct rout_low_1_mohm}

set st [expr {2.0 * log(100)}]
# late step of an exponential alone: tau 2 us enters the band at the 17.4 us sample, so the step
# window starts at 27.4 us, where exp(-(27.4 us - t0) / 2 us) is left
set ls [expr {100.0 * exp(-(27.4e-6 - 2.699 / 3.3 * 10e-6) / 2e-6)}]
post_ok "startup worst in output 3" startup startup_a [list settle_us $st 0.01 final_ua 2.0 1e-6 late_step_pct $ls 1e-5]
post_ok "startup worst in output 0, output 1 overshooting" startup startup_b [list settle_us $st 0.01 final_ua 2.0 1e-6 late_step_pct $ls 1e-5]
post_ok "startup late step 0.45 % in output 2" startup startup_step [list settle_us $st 0.01 final_ua 2.0 1e-6 late_step_pct 0.45 1e-4]
post_ok "startup late step 0.45 % in output 1" startup startup_step_b [list settle_us $st 0.01 final_ua 2.0 1e-6 late_step_pct 0.45 1e-4]
post_fails "startup step window past the run" startup startup_steplate "*too late for a step window*"
post_fails "startup final outside main's band" startup startup_badfinal "*outside main's band*"
post_fails "startup never settles" startup startup_never "*never settles*"
post_fails "startup rail stops at 2.69 V" startup startup_rail "*rail never reaches*"

post_ok "stb two-pole" stb stb_ok [list pm_deg $pm2 0.5 ugf_khz [expr {$ugf2 / 1e3}] [expr {0.01 * $ugf2 / 1e3}]] {} {gm_db}
post_note "stb no gain margin line" stb stb_ok "gain margin: phase never reaches -180 deg"
post_ok "stb three-pole" stb stb_3pole [list pm_deg $pm3 0.5 gm_db [exact_gm 1000 {1e3 1e6 5e6}] 0.2 \
    ugf_khz [expr {$ugf3 / 1e3}] [expr {0.01 * $ugf3 / 1e3}]]
post_fails "stb positive feedback at DC" stb stb_posfb "*positive feedback*"
post_fails "stb no crossing" stb stb_nocross "*never crosses 1*"

# |iout| rises 0.2 a decade to the last point, 130 MHz: 20 log10(1 + 0.2 log10(130)) less there
set pw [expr {20.0 * log10(1.0 + 0.2 * log10(130.0))}]
post_ok "psr" psr psr_ok [list psr_low_db 46 1e-6 psr_high_db 52 1e-6 psr_low_worst_db [expr {46 - $pw}] 1e-4 \
    psr_low_worst_khz 130000 0.1 psr_high_worst_db [expr {52 - $pw}] 1e-4 psr_high_worst_khz 130000 0.1]
# the worst point late in the low sweep and early in the high one
post_ok "psr worst inside the sweep" psr psr_peak [list psr_low_db 46 1e-6 psr_high_db 52 1e-6 \
    psr_low_worst_db [expr {46 - 20.0 * log10(2.0)}] 1e-4 psr_low_worst_khz [expr {13.0 * pow(10.0, 10 / 7.0)}] 1e-3 \
    psr_high_worst_db [expr {52 - 20.0 * log10(3.0)}] 1e-4 psr_high_worst_khz [expr {13.0 * pow(10.0, 3 / 7.0)}] 1e-3]

post_ok "sequence" sequence sequence_ok {
    off1_na 8 1e-6 on1_ok 1 0 on1_ua 2.0 1e-9 off2_na 12 1e-6 on2_ok 0 0 on2_ua 2.125 1e-9
}

puts "--- post.tcl raildip, loopopen"

set l100 [expr {log(100)}]
# dip0's overshoot peaks at the first sample after the rail's return, 95.2 us
set over [expr {1 + 0.5 * exp(-(95.2e-6 - (95.0e-6 + 0.2e-6 * 2.699 / 3.3)) / 3e-6)}]
post_ok "raildip worst in output 3, then output 0; overshoot in output 1" raildip raildip_ok [list \
    dip15_back0_us [expr {1 * $l100}] 0.02 dip15_back1_us [expr {2 * $l100}] 0.02 \
    dip15_back2_us [expr {3 * $l100}] 0.02 dip15_back3_us [expr {4 * $l100}] 0.02 \
    dip15_back_us [expr {4 * $l100}] 0.02 \
    dip15_peak0_ua 2.0 1e-9 dip15_peak1_ua 2.1 1e-9 dip15_peak2_ua 3.0 1e-9 dip15_peak3_ua 2.05 1e-9 \
    dip15_peak_ratio [expr {3.0 / 1.9}] 1e-6 \
    dip0_back0_us [expr {4 * $l100}] 0.02 dip0_back1_us [expr {3 * log(50)}] 0.02 \
    dip0_back2_us [expr {2 * $l100}] 0.02 dip0_back3_us [expr {1 * $l100}] 0.02 \
    dip0_back_us [expr {4 * $l100}] 0.02 \
    dip0_peak0_ua 2.0 1e-9 dip0_peak1_ua [expr {2.1 * $over}] 1e-6 dip0_peak2_ua 1.9 1e-9 dip0_peak3_ua 2.05 1e-9 \
    dip0_peak_ratio $over 1e-6]
post_fails "raildip output never back" raildip raildip_never "*dip0 iout2*never back*"
post_fails "raildip rail never returns" raildip raildip_stuck "*does not return*"
post_fails "raildip value before the dip outside main's band" raildip raildip_band "*outside main's band*"
post_fails "raildip without a dip line" raildip raildip_nodip "*no dip line*"
post_fails "raildip dip line without its end" raildip raildip_garbled "*dip dip0 90e-6*"
# brownout and railloss: the same measurement on their own files
foreach b {brownout railloss} {
    post_ok "$b reads its own files" $b ${b}_ok [list dip15_back3_us [expr {4 * $l100}] 0.02 \
        dip0_back0_us [expr {4 * $l100}] 0.02 dip15_back_us [expr {4 * $l100}] 0.02 dip0_back_us [expr {4 * $l100}] 0.02] \
        {dip15_back0_us dip15_back1_us dip15_back2_us dip15_peak0_ua dip15_peak1_ua dip15_peak2_ua dip15_peak3_ua
         dip15_peak_ratio dip0_back1_us dip0_back2_us dip0_back3_us dip0_peak0_ua dip0_peak1_ua dip0_peak2_ua
         dip0_peak3_ua dip0_peak_ratio}
}
post_fails "railloss output never back" railloss railloss_never "*dip0 iout2*never back*"
post_fails "brownout without its files" brownout raildip_ok "*missing file*brownout.txt*"
same "rail_return after dip15" {format %.6e [iref_meas::rail_return {0 1 2 3 4} {3.3 3.3 1.5 1.5 3.3} 3.3 0 4]} \
    [format %.6e [expr {3 + (2.699 - 1.5) / 1.8}]]
fails "rail_return without a dip" {iref_meas::rail_return {0 1 2} {3.3 3.3 3.3} 3.3 0 2} "*does not fall*"

post_ok "loopopen" loopopen loopopen_ok {
    release_pct 65 1e-6 oplow_pct 85.185185 1e-4 release_room_pct 20.185185 1e-4
    dvab_release_mv 18.9 1e-6 vav3_release_mv 4.5 1e-6 offset3s_mv 8 1e-9
    margin_ratio 2.3625 1e-6 inom_ua 2 1e-9
}
post_ok "loopopen release above the operating point" loopopen loopopen_late {
    release_pct 110 1e-6 oplow_pct 85.185185 1e-4 release_room_pct -24.814815 1e-4
    dvab_release_mv -5.4 1e-6 vav3_release_mv 18 1e-6 offset3s_mv 8 1e-9
    margin_ratio -0.675 1e-6 inom_ua 2 1e-9
}
post_fails "loopopen release before the sweep" loopopen loopopen_early "*before the sweep*"
post_fails "loopopen kick never off" loopopen loopopen_never "*never rises*"
post_fails "loopopen without the offset" loopopen loopopen_nopar "*missing par key offset3s_mv*"
post_fails "loopopen without koff" loopopen loopopen_nokoff "*missing column koff*"
post_fails "loopopen sweep short of the operating point" loopopen loopopen_short "*does not reach the loop's balance*"
same "last_fall takes the last" {iref_meas::last_fall {0 1 2 3 4} {1 -1 1 1 -1} 0} 3.5
same "first_rise takes the first" {iref_meas::first_rise {0 1 2 3 4} {0 2 0 2 2} 1} 0.5
puts "--- post.tcl rangechange, enpulse, rangepulse"

# up edge: the final window [90, 100] us of tau 4 us still lies 8 e^-t/4 under 10 uA, so its
# average (the reference) is 1.6 nA low and the band edge 8 e^-x/4 = 0.01 yf + 10u - yf
set yf [expr {10e-6 - 8e-6 * 4e-6 * (exp(-7.5) - exp(-10.0)) / 10e-6}]
set up [expr {4.0 * log(8e-6 / (0.01 * $yf + 10e-6 - $yf))}]
set down [expr {2.0 * log(400)}]
set rc_want [list rc_up_exc_pct 15 1e-3 rc_up_settle_us $up 0.005 rc_down_exc_pct 12.5 1e-3 rc_down_settle_us $down 0.005]
post_ok "rangechange worst in outputs 3, 1, 2, 0" rangechange rangechange_a $rc_want
post_ok "rangechange worst in outputs 0, 2, 1, 3" rangechange rangechange_b $rc_want
post_fails "rangechange high range outside main's band" rangechange rangechange_band "*iout2*outside main's band*"
post_fails "rangechange never settles after the fall" rangechange rangechange_never "*iout0, down edge*never settles*"
post_note "rangechange output leaves the window" rangechange rangechange_window "window: vout3*no figure"
post_ok "rangechange output leaves the window, no figure" rangechange rangechange_window {} {} \
    {rc_up_exc_pct rc_up_settle_us rc_down_exc_pct rc_down_settle_us}
post_fails "rangechange without t_down" rangechange rangechange_nopar "*missing par key t_down*"
post_fails "rangechange without its table" rangechange rangechange_nofile "*missing file*rangechange.txt*"

post_ok "enpulse worst in output 2" enpulse enpulse_a [list en_settle_us [expr {5 + log(100)}] 0.005 en_pre_ua 2.0 1e-6] {en_over_pct}
post_ok "enpulse worst in output 0, overshooting" enpulse enpulse_b [list en_settle_us [expr {4 + 2 * log(30)}] 0.005 en_pre_ua 2.0 1e-6] {en_over_pct}
post_fails "enpulse output 1 back 5 % high" enpulse enpulse_never "*iout1*never settles*"
post_fails "enpulse before the pulse outside the band" enpulse enpulse_band "*iout0*outside main's band*"
post_fails "enpulse without its table" enpulse enpulse_nofile "*missing file*enpulse.txt*"

# overshoot: none in enpulse_a; 30 exp(-0.05) % on output 0 (b) or output 3 (c), 10 exp(-0.1) %
# on output 0 of c
set eo [expr {30.0 * exp(-0.05)}]
post_ok "enpulse no overshoot" enpulse enpulse_a [list en_over_pct 0 1e-9] {en_settle_us en_pre_ua}
post_ok "enpulse overshoot worst in output 0" enpulse enpulse_b [list en_over_pct $eo 1e-4] {en_settle_us en_pre_ua}
post_ok "enpulse overshoot worst in output 3" enpulse enpulse_c [list en_over_pct $eo 1e-4 \
    en_settle_us [expr {4 + 2 * log(30)}] 0.005] {en_pre_ua}

# rangepulse: worst settle 2 ln 400 us after the 10 us pulse, worst excursion 25 %
set rp_want [list rp_exc_pct 25 1e-6 rp_settle_us [expr {2.0 * log(400)}] 0.005]
post_ok "rangepulse worst in outputs 3 and 1" rangepulse rangepulse_a $rp_want
post_ok "rangepulse worst in outputs 0 and 2" rangepulse rangepulse_b $rp_want
post_fails "rangepulse other range outside main's band" rangepulse rangepulse_band "*iout0*outside main's high band*"
post_ok "rangepulse output leaves the window, no figure" rangepulse rangepulse_window {} {} {rp_exc_pct rp_settle_us}
post_note "rangepulse window line" rangepulse rangepulse_window "window: vout2 1.6 V*: no figure"
post_fails "rangepulse pulse line without its next event" rangepulse rangepulse_garbled "*is not 'pulse LEAD TRAIL NEXT'*"
post_fails "rangepulse without a pulse line" rangepulse rangepulse_nopulse "*no pulse line*"

puts "--- post.tcl bad input"

post_fails "missing table" main main_nofile "*missing file*main.txt*"
post_fails "missing par file" main main_noparfile "*missing file*main.par*"
post_fails "garbled row" main main_garbled "*line 50*abc*not a number*"
post_fails "short row" main main_short "*line 11: 10 fields, the header has 11*"
post_fails "nan field" main main_nan "*nan*not a number*"
post_fails "inf field" main main_inf "*inf*not a number*"
post_fails "missing par key" main main_nopar "*missing par key t_off_b*"
post_fails "par value not a number" main main_badpar "*4u*not a number*"
post_fails "header without rows" main main_headeronly "*header without rows*"
post_fails "empty table" main main_empty "*empty table*"
post_fails "missing column" main main_nocol "*missing column vout3*"
post_fails "window past the data" main main_uncovered "*outside the data*"
post_fails "unknown bench" nosuch main_ok "*unknown bench*"
post_fails "wrong bench for the folder" line main_ok "*missing file*line.txt*"

# =======================================================================================
puts "--- the committed cases match their script"

set scratch [file join [pid_dir] cases]
file delete -force $scratch
if {[catch {exec [info nameofexecutable] tests/cases/make_cases.tcl $scratch} msg]} {
    miss "make_cases.tcl runs" $msg
} else {
    set diffs {}
    set count 0
    foreach p [glob -nocomplain -directory $scratch */*] {
        incr count
        set rel [file join [file tail [file dirname $p]] [file tail $p]]
        set c [file join tests/cases $rel]
        if {![file exists $c]} { lappend diffs "$rel not committed"; continue }
        set f [open $p rb]; set a [read $f]; close $f
        set f [open $c rb]; set b [read $f]; close $f
        if {$a ne $b} { lappend diffs "$rel differs" }
    }
    foreach c [glob -nocomplain -directory tests/cases */*] {
        set rel [file join [file tail [file dirname $c]] [file tail $c]]
        if {![file exists [file join $scratch $rel]]} { lappend diffs "$rel not written by make_cases.tcl" }
    }
    if {[llength $diffs]} { miss "cases match make_cases.tcl" [join $diffs {; }] } else { pass "cases match make_cases.tcl ($count files)" }
}
} err]} {
    miss "the test script runs to its end" [lindex [split $err \n] 0]
}
file delete -force [pid_dir]

puts "$passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
