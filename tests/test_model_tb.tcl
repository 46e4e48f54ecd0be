# ----------------------------------------------------------------------------
# test_model_tb.tcl  the model's own testbench in Icarus
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build tests model_tb]
file mkdir $work
set sources [list [file join $root model/iref_model.sv] [file join $root model/tb_iref_model.sv]]

if {[catch {exec iverilog -g2012 -Wall -o [file join $work tb.vvp] {*}$sources 2>@1} msg]} {
    puts "MISS iverilog: [lindex [split $msg \n] 0]"
    puts "0 passed, 1 failed"
    exit 1
}
if {$msg ne ""} { puts $msg }

# vvp exits 0 whatever the checks found, so the summary line decides
set status [catch {exec vvp -n [file join $work tb.vvp] 2>@1} out]
set lines [split [string trimright $out \n] \n]
set summary [lindex [lsearch -all -inline -regexp $lines {^[0-9]+ passed, [0-9]+ failed$}] end]
foreach line $lines { if {$line ne $summary} { puts $line } }
if {$status || $summary eq ""} {
    puts "MISS vvp: no summary line"
    puts "0 passed, 1 failed"
    exit 1
}
puts $summary
exit [expr {[lindex $summary 2] > 0}]
