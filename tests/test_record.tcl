# ----------------------------------------------------------------------------
# test_record.tcl  row conditions of sweeps/record.tcl
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source sweeps/record.tcl

set passed 0
set failed 0
proc pass {name} { incr ::passed; puts "ok   $name" }
proc miss {name why} { incr ::failed; puts "MISS $name: $why" }
proc same {name script want} {
    if {[catch {uplevel 1 $script} got]} { miss $name "error: $got"; return }
    if {$got eq $want} { pass $name } else { miss $name "got '$got', want '$want'" }
}
proc fails {name script pattern} {
    if {![catch {uplevel 1 $script} got]} { miss $name "no error: $got"; return }
    if {[string match -nocase $pattern $got]} { pass $name } else { miss $name "error '$got'" }
}

# values
same array      {toml_values {["1u", "100u"]}} {1u 100u}
same numbers    {toml_values {[0, 1]}} {0 1}
same scalar     {toml_values 3.6} 3.6

# conditions read from a configuration and its include
set conditions [row_conditions tests/cases/record/config.toml]
same names      {lsort [dict keys $conditions]} {mismatch_mean settle settle_ff_2v7 settle_ss_3v6 settle_ss_mismatch}
same corners    {dict get $conditions settle_ss_3v6 corners} ss_2v7_m40c
same at_vdd     {dict get $conditions settle_ss_3v6 at vdd} 3.6
same at_tramp   {dict get $conditions settle_ss_3v6 at tramp} {1u 100u}
same none       {dict get $conditions mismatch_mean} {corners {} at {}}
fails missing   {row_conditions tests/cases/record/nothing.toml} "*missing file*"

# the long Monte Carlo's start-up run: ss, 1 us ramp, 2.7 V
set run {tramp=1u vdd=2.7}
proc over {name corner overrides} { overridden [dict get $::conditions $name] $corner $overrides }
same held_settle    {over settle ss_2v7_m40c $run} ""
same held_mismatch  {over settle_ss_mismatch ss_2v7_m40c $run} ""
same held_plain     {over mismatch_mean ss_2v7_m40c $run} ""
same rail_over      {over settle_ss_3v6 ss_2v7_m40c $run} "vdd=3.6"
same corner_over    {over settle_ff_2v7 ss_2v7_m40c $run} "corners ff_3v6_125c"
same rail_held      {over settle_ss_3v6 ss_2v7_m40c {vdd=3.60}} ""
same ramp_over      {over settle_ss_3v6 ss_2v7_m40c {tramp=10u vdd=3.6}} "tramp=1u, 100u"
same order_a        {over settle_ss_mismatch ss_2v7_m40c {vdd=3.6 range_hi=1}} "range_hi=0"
same order_b        {over settle_ss_mismatch ss_2v7_m40c {range_hi=1 vdd=3.6}} "range_hi=0"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
