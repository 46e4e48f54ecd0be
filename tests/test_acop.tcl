# ----------------------------------------------------------------------------
# test_acop.tcl  known answers of benches/acop.tcl
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source benches/acop.tcl

set passed 0
set failed 0
set cases tests/cases/acop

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

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
