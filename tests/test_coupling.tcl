# ----------------------------------------------------------------------------
# test_coupling.tcl  known answers of meas/coupling.tcl
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source meas/coupling.tcl

set passed 0
set failed 0
set rails {VDDIO EN RST}

proc pass {name} { incr ::passed; puts "ok   $name" }
proc miss {name why} { incr ::failed; puts "MISS $name: $why" }

# check NAME CASE VERDICT PATTERN... : the lines hold each glob pattern, and the verdict is VERDICT
proc check {name case want args} {
    set rails [expr {[string match coupling_known* $case] ? $::rails : {VDDIO EN}}]
    if {[catch {coupling::check_file tests/cases/$case.spice $rails} result]} { miss $name "error: $result"; return }
    lassign $result lines over
    if {$over != $want} { miss $name "verdict $over, want $want: $lines"; return }
    foreach pattern $args {
        if {[lsearch -glob $lines $pattern] < 0} { miss $name "no line '$pattern' in: $lines"; return }
    }
    pass $name
}

proc fails {name case rails pattern} {
    if {![catch {coupling::check_file tests/cases/$case.spice $rails} got]} { miss $name "no error: $got"; return }
    if {[string match -nocase $pattern $got]} { pass $name } else { miss $name "error '$got'" }
}

# ---- weighted sum --------------------------------------------------------------
# 0.05 fF on NGF (two capacitors, both node orders), 0.5 fF on ngm, 2 fF on NG
check known_sum    coupling_known 0 "weighted_ff = 0.1280"
check known_ngf    coupling_known 0 "coupling EN NGF 0.0500 fF x 1 = 0.0500 fF"
check known_ngm    coupling_known 0 "coupling VDDIO ngm 0.5000 fF x 0.12 = 0.0600 fF"
check known_ng     coupling_known 0 "coupling RST NG 2.0000 fF x 0.009 = 0.0180 fF"
check known_outs   coupling_known 0 "iout0_ff = 0.0500" "iout1_ff = 0.0300" "iout2_ff = 0.0100" "iout3_ff = 0.0000"
check known_worst  coupling_known 0 "worst_output = IOUT0 0.0500"
check over_sum     coupling_over  1 "weighted_ff = 0.2500" "over budget: weighted sum 0.2500 fF > 0.2 fF"
check output_over  coupling_output_over 1 "weighted_ff = 0.1000" "iout3_ff = 0.2100" "over budget: IOUT3 0.2100 fF > 0.2 fF"

# ---- the worst output, in both orders ------------------------------------------
check worst_ab coupling_worst_ab 0 "worst_output = IOUT1 0.1500" "iout2_ff = 0.1200"
check worst_ba coupling_worst_ba 0 "worst_output = IOUT2 0.1500" "iout1_ff = 0.1200"

# ---- non-rail and rail-to-rail capacitors stay out of the sum ------------------
if {[catch {coupling::check_file tests/cases/coupling_known.spice {VDDIO}} result]} {
    miss vddio_alone "error: $result"
} elseif {[lsearch -glob [lindex $result 0] "weighted_ff = 0.0600"] < 0} {
    miss vddio_alone "[lindex $result 0]"
} else {
    pass vddio_alone
}

# ---- bad inputs ----------------------------------------------------------------
fails missing_file coupling_absent {VDDIO} "*no netlist*"
fails garbled      coupling_garbled {VDDIO EN} "*garbled capacitor*"
fails cut_short    coupling_cut {VDDIO EN} "*no .ends*"
fails missing_net  coupling_known {VDDIO EN RSTX} "*no net RSTX*"

# ---- command line --------------------------------------------------------------
set tclsh [info nameofexecutable]
if {[catch {exec $tclsh meas/coupling.tcl tests/cases/coupling_over.spice VDDIO EN} out options]} {
    set code [lindex [dict get $options -errorcode] 2]
    if {$code == 1 && [string match "*weighted_ff = 0.2500*" $out]} { pass exit_over } else { miss exit_over "exit $code: $out" }
} else {
    miss exit_over "exit 0: $out"
}
if {[catch {exec $tclsh meas/coupling.tcl tests/cases/coupling_garbled.spice VDDIO EN} out options]} {
    set code [lindex [dict get $options -errorcode] 2]
    if {$code == 2} { pass exit_garbled } else { miss exit_garbled "exit $code: $out" }
} else {
    miss exit_garbled "exit 0: $out"
}
if {[catch {exec $tclsh meas/coupling.tcl tests/cases/coupling_known.spice VDDIO EN RST} out]} {
    miss exit_within "$out"
} else {
    pass exit_within
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
