# ----------------------------------------------------------------------------
# test_twopass.tcl  known answers of benches/twopass.tcl
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source benches/twopass.tcl

set passed 0
set failed 0
set cases tests/cases/twopass

proc pass {name} { incr ::passed; puts "ok   $name" }
proc miss {name why} { incr ::failed; puts "MISS $name: $why" }

proc near {name script want tol} {
    if {[catch {uplevel 1 $script} got]} { miss $name "error: $got"; return }
    if {abs($got - $want) <= $tol} { pass $name } else { miss $name "got $got, want $want" }
}

proc fails {name script {pattern *}} {
    if {![catch {uplevel 1 $script} got]} { miss $name "no error, returned '$got'"; return }
    if {[string match -nocase $pattern $got]} { pass $name } else { miss $name "error '$got'" }
}

# ---- raw file: the last point ----------------------------------------------------
set last [raw_last_point $cases/start_ok.raw]
near raw_last_va {lindex [dict get $last v(xdut.va)] 1} 0.66 1e-12
near raw_last_oo {lindex [dict get $last v(oo)] 1} 0.71 1e-12
near raw_last_current {lindex [dict get $last i(vrail)] 1} -1.2e-5 1e-18
if {[lindex [dict get $last v(oo)] 0] eq "voltage" && [lindex [dict get $last i(vrail)] 0] eq "current"} {
    pass raw_kinds
} else {
    miss raw_kinds "kinds $last"
}
fails raw_nan {raw_last_point $cases/start_nan.raw} "*not a number*"
fails raw_short {raw_last_point $cases/start_short.raw} "*incomplete*"
fails raw_novalues {raw_last_point $cases/start_novalues.raw} "*no table*"
fails raw_missing {raw_last_point $cases/nothing.raw} "*cannot read*"

# ---- operating point against the transient ------------------------------------------
set op [read_op $cases/op_ok.txt]
near op_read {dict get $op v(xdut.va)} 0.66004 1e-12
fails op_short {read_op $cases/op_short.txt} "*1 fields, the header has 2*"

# 0.04 mV at VA passes and is printed; 1 mV is the limit
set lines [op_check $last $op {xdut.va oo} stb 1e-3]
if {[lindex $lines 0] eq "opdev_stb_xdut_va_mv = 0.0400" && [lindex $lines 1] eq "opdev_stb_oo_mv = 0.0000"} {
    pass op_within
} else {
    miss op_within "lines $lines"
}
fails op_beyond_first {op_check $last [dict create v(xdut.va) 0.6615 v(oo) 0.71] {xdut.va oo} stb 1e-3} "*1.500 mV*v(xdut.va)*"
fails op_beyond_second {op_check $last [dict create v(xdut.va) 0.66 v(oo) 0.7085] {xdut.va oo} stb 1e-3} "*1.500 mV*v(oo)*"
fails op_below {op_check $last [dict create v(xdut.va) 0.6585 v(oo) 0.71] {xdut.va oo} stb 1e-3} "*1.500 mV*"
fails op_no_probe {op_check $last $op {xdut.vb} stb 1e-3} "*no node v(xdut.vb)*"

# ---- a started core at the transient's end (design review R4) -------------------------
proc started {case range} {
    return [started_check [raw_last_point $::cases/$case.raw] xdut.va xdut.xsu $range test]
}
if {[catch {started start_run 0} line]} {
    miss started_ok "error: $line"
} elseif {$line eq "iout_test_ua = 2"} {
    pass started_ok
} else {
    miss started_ok "line '$line'"
}
fails started_kickon {started start_kickon 0} "*still kicks (kick 3.300 V)*"
fails started_stalled {started start_stalled 0} "*va - v3 -20.00 mV*"
fails started_band_low {started start_band 0} "*mean 2.6 uA*1.6..2.4 uA*"
fails started_band_high {started start_run 1} "*mean 2 uA*8..12 uA*"
fails started_missing {started start_ok 0} "*no v(xdut.xsu.kon)*"

# ---- the line benches' two sweeps joined ------------------------------------------------
proc sweep {scale offset} {
    set t [dict create vdd {3.6 3.55 2.7}]
    foreach k {0 1 2 3} {
        dict set t i$k [lmap v {3.6 3.55 2.7} { expr {$scale * (1 + 0.001 * $v) + $k * 1e-8} }]
        dict set t v$k [lmap v {3.6 3.55 2.7} { expr {1.0 + $offset} }]
    }
    dict set t kick {-3.6 -3.55 -2.7}
    dict set t sense [list [expr {0.04 + $offset}] 0.04 0.04]
    dict set t dv {1e-4 2e-4 3e-4}
    return $t
}
set scratch build/tests/twopass
file mkdir $scratch
set f [open $scratch/line.txt w]
puts -nonewline $f [join_line_tables [sweep 2e-6 0.0] [sweep 10e-6 0.1]]
close $f
set joined [iref_meas::read_table $scratch/line.txt]
if {[dict keys $joined] eq {vdd il0 il1 il2 il3 ih0 ih1 ih2 ih3 vl0 vl1 vl2 vl3 vh0 vh1 vh2 vh3 kick_l kick_h sense_l sense_h dv_l dv_h}} {
    pass join_columns
} else {
    miss join_columns "columns [dict keys $joined]"
}
# il2 is the low sweep's i2 and ih2 the high one's, point by point
near join_low  {lindex [dict get $joined il2] 1} [expr {2e-6 * (1 + 0.00355) + 2e-8}] 1e-15
near join_high {lindex [dict get $joined ih2] 1} [expr {10e-6 * (1 + 0.00355) + 2e-8}] 1e-15
near join_vout_high {lindex [dict get $joined vh0] 2} 1.1 1e-12
near join_sense_high {lindex [dict get $joined sense_h] 0} 0.14 1e-12
near join_vdd {lindex [dict get $joined vdd] 2} 2.7 1e-12
set other [sweep 10e-6 0.1]
dict set other vdd {3.6 3.5 2.7}
fails join_other_points {join_line_tables [sweep 2e-6 0.0] $other} "*differ at 3.55 V and 3.5 V*"
set short [sweep 10e-6 0.1]
dict set short vdd {3.6 3.55}
fails join_short {join_line_tables [sweep 2e-6 0.0] $short} "*3 and 2 points*"
fails join_missing {join_line_tables [dict remove [sweep 2e-6 0.0] kick] [sweep 10e-6 0.1]} "*kick*"

# ---- decks and the ngspice start-up file -----------------------------------------------
set ::env(SIGNOFF_HEADER) header.spice
set ::env(SIGNOFF_NETLIST) cells.spice
set ::circuit benches/stb_circuit.spi
set ::probes {xdut.va oo}
set ::control benches/stb_ac.ctl
proc deck_options {deck} {
    foreach line [split $deck \n] { if {[string match ".options *" $line]} { return $line } }
    return ""
}
foreach {name deck} [list deck_start [deck_start 1] deck_ac [deck_ac 1 stb]] {
    set options [deck_options $deck]
    if {[string match ".options klu rshunt=1e12 abstol=1e-13 chgtol=1e-15 trtol=3 *" $options]} { pass ${name}_solver } else { miss ${name}_solver $options }
}
set here [pwd]
set scratch [file join $root build tests twopass_init]
file mkdir $scratch
cd $scratch
set ::env(PDK_ROOT) [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
write_spiceinit
set init [split [read_text .spiceinit] \n]
cd $here
if {[lindex $init 0] eq "set num_threads=1"} { pass spiceinit_threads } else { miss spiceinit_threads "first line '[lindex $init 0]'" }
if {[llength [lsearch -all -glob $init "osdi *"]] == 4} { pass spiceinit_osdi } else { miss spiceinit_osdi "lines $init" }

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
