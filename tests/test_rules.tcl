# ----------------------------------------------------------------------------
# test_rules.tcl  known answers of meas/rules.tcl
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source meas/rules.tcl

set passed 0
set failed 0
set dir build/tests/rule_layouts
file delete -force $dir
exec tclsh tests/cases/rule_layouts.tcl $dir

proc pass {name} { incr ::passed; puts "ok   $name" }
proc miss {name why} { incr ::failed; puts "MISS $name: $why" }

# check NAME CASE PATTERN... : check_file's lines hold each glob pattern, and its verdict is FAILED
proc check {name case want_failed args} {
    if {[catch {rules::check_file [file join $::dir $case.gds]} result]} { miss $name "error: $result"; return }
    lassign $result lines failed
    if {$failed != $want_failed} { miss $name "verdict $failed, want $want_failed: $lines"; return }
    foreach pattern $args {
        if {[lsearch -glob $lines $pattern] < 0} { miss $name "no line '$pattern' in: $lines"; return }
    }
    pass $name
}

proc fails {name case pattern} {
    if {![catch {rules::check_file [file join $::dir $case.gds]} got]} { miss $name "no error: $got"; return }
    if {[string match -nocase $pattern $got]} { pass $name } else { miss $name "error '$got'" }
}

# ---- LU.b ----------------------------------------------------------------------
check lub_inside  lub_inside  0 "lub_inside_lub_worst_um = 19.900"
check lub_outside lub_outside 1 "lub_outside_lub_worst_um = 20.100" "*LU.b: N+ at (0.000, *) lies 20.100 um*"
check lub_two_ab  lub_two_ab  0 "lub_two_ab_lub_worst_um = 18.500"
check lub_two_ba  lub_two_ba  0 "lub_two_ba_lub_worst_um = 18.500"
check lub_nwell   lub_nwell   0 "lub_nwell_lub_worst_um = 6.000"
check lub_rotated lub_rotated 0 "lub_rotated_lub_worst_um = 19.000"
check lub_reflected lub_reflected 0 "lub_reflected_lub_worst_um = 19.000"
check lub_notie   lub_notie   1 "*LU.b: N+ at * lies inf um*"
check lub_none    lub_none    0 "lub_none: LU.b: no N+ area outside a well"
check lub_triangle lub_triangle 1 "lub_triangle_lub_worst_um = 29.7*"

# ---- wide metal ------------------------------------------------------------------
check m1_short    m1_short    1 "m1_short_widemetal_worst_um = -0.010" "*metal1: space 0.210 um < 0.220 um*"
check m1_ok       m1_ok       0 "m1_ok_widemetal_worst_um = 0.010"
check m1_short_y  m1_short_y  1 "*metal1: space 0.210 um < 0.220 um*"
check m1_narrow   m1_narrow   0 "m1_narrow: wide metal: no wide line faces another"
check m1_shortrun m1_shortrun 0 "m1_shortrun: wide metal: no wide line faces another"
check m1_pieces   m1_pieces   1 "*metal1: space 0.210 um < 0.220 um beside a line 0.400 um wide over 3.000 um*"
check m1_two_ab   m1_two_ab   1 "m1_two_ab_widemetal_worst_um = -0.020"
check m1_two_ba   m1_two_ba   1 "m1_two_ba_widemetal_worst_um = -0.020"
check m2_short    m2_short    1 "*metal2: space 0.230 um < 0.240 um*"
check m2_ok       m2_ok       0 "m2_ok_widemetal_worst_um = 0.010"
check m3_wide_short m3_wide_short 1 "*metal3: space 0.500 um < 0.600 um*"
check m3_wide_ok  m3_wide_ok  0 "m3_wide_ok_widemetal_worst_um = 0.010"
check tm2_short   tm2_short   1 "*topmetal2: space 4.900 um < 5.000 um*"
check tm2_ok      tm2_ok      0 "tm2_ok_widemetal_worst_um = 0.100"
check tm2_run40   tm2_run40   0 "tm2_run40: wide metal: no wide line faces another"

# ---- across buckets --------------------------------------------------------------
check lub_bucket_ab lub_bucket_ab 0 "lub_bucket_ab_lub_worst_um = 2.200"
check lub_bucket_ba lub_bucket_ba 0 "lub_bucket_ba_lub_worst_um = 2.200"
check m1_bucket_ab m1_bucket_ab 1 "m1_bucket_ab_widemetal_worst_um = -0.010" "*metal1: space 0.210 um < 0.220 um*"
check m1_bucket_ba m1_bucket_ba 1 "m1_bucket_ba_widemetal_worst_um = -0.010" "*metal1: space 0.210 um < 0.220 um*"

# ---- bad input -------------------------------------------------------------------
fails missing   nothing   "*cannot read*"
fails truncated truncated "*truncated*"
fails text      text      "*not a GDS file*"

# the script's exit codes: 0 clean, 1 on a violation, 2 on a file that can't be read
foreach {case want} {lub_inside 0 lub_outside 1 truncated 2} {
    set rc [catch {exec tclsh meas/rules.tcl [file join $dir $case.gds]} out opts]
    set code [expr {$rc ? [lindex [dict get $opts -errorcode] 2] : 0}]
    if {$code == $want} { pass exit_$case } else { miss exit_$case "exit $code, want $want" }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
