# ----------------------------------------------------------------------------
# test_op.tcl  device lists of benches/op.tcl
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source benches/op.tcl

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

# an extracted core (renumbered, a dummy with drain = source, a continued line) and a schematic OTA
set scratch build/tests/op
file mkdir $scratch
set f [open $scratch/cells.spice w]
puts $f {* cells
.subckt iref_ptat_core VDDIO VSS VA VB PG MD_G OTA_TAIL IREF ICAS PGF
X0 VDDIO PGF IREF VDDIO sg13_hv_pmos w=4u l=4u
X1 VDDIO VDDIO VDDIO VDDIO sg13_hv_pmos w=4u l=4u
X2 PG MD_G VSS VSS sg13_hv_nmos
+ w=4u l=4u
X3 VA VA VSS VSS npn13G2
R1 VA VSS 1k
.ends
.subckt iref_ota VDDIO VSS INP INN OUT TAIL
XM1 D1 INP TAIL TAIL sg13_hv_pmos w=10u l=4u ng=1 m=1
XM2 OUT INN TAIL TAIL sg13_hv_pmos w=10u l=4u ng=1 m=1
XM2b OUT INN TAIL TAIL sg13_hv_pmos w=10u l=4u ng=1 m=1
XM3 D1 D1 VSS VSS sg13_hv_nmos w=4u l=4u ng=1 m=1
XM4 OUT D1 VSS VSS sg13_hv_nmos w=4u l=4u ng=1 m=1
.ends}
close $f
set f [open $scratch/nocore.spice w]
puts $f ".subckt iref_ota A B\n.ends"
close $f

set lists [device_lists $scratch/cells.spice]
same core_pmos {dict get $lists core_pmos} x0
same core_nmos {dict get $lists core_nmos} x2
same ota_pmos  {dict get $lists ota_pmos} {xm1 xm2 xm2b}
same ota_nmos  {dict get $lists ota_nmos} {xm3 xm4}
same ota_m2    {dict get $lists ota_m2} {xm2 xm2b}
same mirror    {lindex [dict get $lists mirror_nmos] 0} xmk0
fails no_core  {device_lists $scratch/nocore.spice} "*no subcircuit iref_ptat_core*"
fails missing  {device_lists $scratch/nothing.spice} "*cannot read*"
set f [open $scratch/onlydummy.spice w]
puts $f ".subckt iref_ptat_core A\nX1 A A A A sg13_hv_pmos\nX2 B C D D sg13_hv_nmos\n.ends\n.subckt iref_ota A\nX1 B C D D sg13_hv_pmos\nX2 B C D D sg13_hv_nmos\n.ends"
close $f
fails only_dummies {device_lists $scratch/onlydummy.spice} "*no device for core_pmos*"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
