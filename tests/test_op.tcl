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

# an extracted core (renumbered, a dummy with drain = source, a continued line), a schematic OTA and
# start-up, and an extracted mirror with its switches, the idle sensor MRUN and the triode MBT;
# extraction may write a device's source first (XML1, X19, X20)
set scratch build/tests/op
file mkdir $scratch
set core_ota {.subckt iref_ptat_core VDDIO VSS VA VB PG MD_G OTA_TAIL IREF ICAS PGF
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
set startup {.subckt iref_startup VDDIO VSS VA MD_G PG EN ENB RST
XMS3 V3 PG VDDIO VDDIO sg13_hv_pmos w=4u l=4u ng=1 m=1
XMST CT PG VDDIO VDDIO sg13_hv_pmos w=4u l=4u ng=1 m=1
XMC1 D1 VA CT CT sg13_hv_pmos w=4u l=2u ng=1 m=1
XMC2 Y V3 CT CT sg13_hv_pmos w=4u l=2u ng=1 m=1
XML1 VSS D1 D1 VSS sg13_hv_nmos w=2u l=2u ng=1 m=1
XML2 Y D1 VSS VSS sg13_hv_nmos w=2u l=2u ng=1 m=1
XMRP MD_G MD_G RS VSS sg13_hv_nmos w=4u l=4u ng=1 m=1
XMEN3 PG EN VDDIO VDDIO sg13_hv_pmos w=1u l=0.5u ng=1 m=1
.ends}
set mirror {.subckt iref_out_mirror VDDIO VSS IREF ICAS EN ENB RNG RNGB RST NG NCAS IOUT0 IOUT1 IOUT2 IOUT3
X7 IREF EN NG VSS sg13_hv_nmos w=0.3u l=0.45u
X8 NG ENB VSS VSS sg13_hv_nmos w=2u l=0.5u
X9 idle NG VSS VSS sg13_hv_nmos w=2u l=2u
X10 IREF NCAS a_1 VSS sg13_hv_nmos w=16u l=2u
X11 a_1 NG VSS VSS sg13_hv_nmos w=11.5u l=4.2u
X12 IOUT2 a_5 a_2 VSS sg13_hv_nmos w=16u l=2u
X13 a_2 a_9 VSS VSS sg13_hv_nmos w=11.5u l=4.2u
X14 VSS VSS VSS VSS sg13_hv_nmos w=16u l=2u
X15 ICAS ICAS a_3 VSS sg13_hv_nmos w=8u l=2u
X16 a_3 ICAS VSS VSS sg13_hv_nmos w=1u l=7u
X17 IOUT1 NCAS a_4 VSS sg13_hv_nmos w=16u l=2u
X18 a_4 a_9 VSS VSS sg13_hv_nmos w=11.5u l=4.2u
X19 a_6 NCAS IOUT3 VSS sg13_hv_nmos w=16u l=2u
X20 VSS a_9 a_6 VSS sg13_hv_nmos w=11.5u l=4.2u
.ends}
proc deck {name args} {
    set f [open $::scratch/$name.spice w]
    puts $f [join $args \n]
    close $f
}
deck cells $core_ota $startup $mirror
set f [open $scratch/nocore.spice w]
puts $f ".subckt iref_ota A B\n.ends"
close $f

set lists [device_lists $scratch/cells.spice]
same core_pmos {dict get $lists core_pmos} x0
same core_nmos {dict get $lists core_nmos} x2
same ota_pmos  {dict get $lists ota_pmos} {xm1 xm2 xm2b}
same ota_nmos  {dict get $lists ota_nmos} {xm3 xm4}
same ota_m2    {dict get $lists ota_m2} {xm2 xm2b}
same startup_pmos {dict get $lists startup_pmos} {xms3 xmst xmc1}
same startup_nmos {dict get $lists startup_nmos} xml1
same mirror    {dict get $lists mirror_nmos} {x10 x12 x17 x19 x11 x13 x18 x20 x15}
fails no_core  {device_lists $scratch/nocore.spice} "*no subcircuit iref_ptat_core*"
fails missing  {device_lists $scratch/nothing.spice} "*cannot read*"
deck nomirror $core_ota $startup
fails no_mirror {device_lists $scratch/nomirror.spice} "*no subcircuit iref_out_mirror*"
deck onlydummy ".subckt iref_ptat_core A\nX1 A A A A sg13_hv_pmos\nX2 B C D D sg13_hv_nmos\n.ends\n.subckt iref_ota A\nX1 B C D D sg13_hv_pmos\nX2 B C D D sg13_hv_nmos\n.ends" $startup $mirror
fails only_dummies {device_lists $scratch/onlydummy.spice} "*no device for core_pmos*"
deck switchesonly $core_ota $startup ".subckt iref_out_mirror VSS IREF EN NG\nX1 IREF EN NG VSS sg13_hv_nmos\nX2 NG NG VSS VSS sg13_hv_nmos\n.ends"
fails mirror_switches {device_lists $scratch/switchesonly.spice} "*no device for mirror_nmos*"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
