#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# test_generated.tcl  generated schematics and symbols
# ----------------------------------------------------------------------------
# Tests of what the project generates and of the netlists' unit rules:
#  - cells/iref_ctat_pair.sch and cells/iref_out_mirror.sch are what their generators type out;
#  - each committed symbol is what `make symbols` makes from its schematic;
#  - no instance in a built netlist multiplies a device or subcircuit (m= other than 1, Nx other
#    than 1): copies made with m or Nx share one mismatch draw, so matched units are repeated.
# Run from the project root after `make netlist`. Last line: N passed, N failed.
set root [pwd]
set passed 0
set failed 0
proc check {name ok {why ""}} {
    global passed failed
    if {$ok} { incr passed; puts "ok $name" } else { incr failed; puts "MISS $name: $why" }
}
proc slurp {path} { set f [open $path]; set t [read $f]; close $f; return $t }

# The unit rule: returns the offending lines of a netlist text.
proc multiplied {text} {
    set bad {}
    foreach line [split $text \n] {
        if {[string match {[*.]*} $line] || ![regexp -nocase {^[xmqrc]} $line]} { continue }
        if {[regexp -nocase {(^|\s)(m|nx)\s*=\s*([^\s]+)} $line -> - key value] && $value ne "1"} {
            lappend bad $line
        }
    }
    return $bad
}

# known answers of the unit rule, both ways
check "unit rule passes m=1 and Nx=1" \
    [expr {[llength [multiplied "XM1 d g s b sg13_hv_nmos w=1u l=1u ng=1 m=1\nXQ1 c b e s npn13G2 Nx=1"]] == 0}]
check "unit rule finds m=2 on a device" \
    [expr {[llength [multiplied "XM1 d g s b sg13_hv_nmos w=1u l=1u ng=1 m=2"]] == 1}]
check "unit rule finds Nx=8 on an npn" \
    [expr {[llength [multiplied "XQ2 c c e s npn13G2 Nx=8"]] == 1}]
check "unit rule finds m=4 on a subcircuit instance" \
    [expr {[llength [multiplied "Xunit a b c iref_unit m=4"]] == 1}]
check "unit rule ignores comments" \
    [expr {[llength [multiplied "* XM1 d g s b sg13_hv_nmos m=2"]] == 0}]

# the generated schematic
set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] iref_gen_[pid]]
file mkdir $tmp
foreach {script cell} {gen_ctat_pair.tcl iref_ctat_pair gen_out_mirror.tcl iref_out_mirror} {
    if {[catch {exec tclsh cells/$script [file join $tmp $cell.sch]} err]} {
        check "$script runs" 0 $err
    } else {
        check "$cell.sch equals its generator's output" \
            [expr {[slurp cells/$cell.sch] eq [slurp [file join $tmp $cell.sch]]}] \
            "run make schematics and commit the result"
    }
}

# the generated symbols: `make symbols` into the scratch folder, compared with the committed ones
if {[catch {exec make -s symbols SYMDIR=$tmp} err]} {
    check "make symbols runs" 0 $err
}
foreach sch [lsort [glob -nocomplain cells/iref_*.sch]] {
    set cell [file rootname [file tail $sch]]
    set made [file join $tmp $cell.sym]
    check "$cell.sym equals make symbols' output" \
        [expr {[file exists $made] && [file exists cells/$cell.sym] && [slurp cells/$cell.sym] eq [slurp $made]}] \
        "run make symbols and commit the result"
}
file delete -force $tmp

# the built netlists keep the unit rule
set nets [lsort [glob -nocomplain build/netlist/iref_*.spice]]
check "the leaf netlists are built" [expr {[llength $nets] == 6}] "found [llength $nets]; run make netlist"
foreach net $nets {
    set bad [multiplied [slurp $net]]
    check "[file tail $net] multiplies no unit" [expr {[llength $bad] == 0}] [join $bad "; "]
}
foreach top {top/iref_top.spice} {
    set bad [multiplied [slurp $top]]
    check "[file tail $top] multiplies no unit" [expr {[llength $bad] == 0}] [join $bad "; "]
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
