# ----------------------------------------------------------------------------
# test_model.tcl  measurement of benches/model.tcl
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source benches/model.tcl

set passed 0
set failed 0
proc pass {name} { incr ::passed; puts "ok   $name" }
proc miss {name why} { incr ::failed; puts "MISS $name: $why" }
proc near {name script want tol} {
    if {[catch {uplevel 1 $script} got]} { miss $name "error: $got"; return }
    if {abs($got - $want) <= $tol} { pass $name } else { miss $name "got $got, want $want" }
}
proc fails {name script pattern} {
    if {![catch {uplevel 1 $script} got]} { miss $name "no error: $got"; return }
    if {[string match -nocase $pattern $got]} { pass $name } else { miss $name "error '$got'" }
}
proc case {name} { return [iref_meas::read_table [file join tests/cases/model $name]] }

# ---- quadratic fit -------------------------------------------------------------
set xs {-40 0 27 80 125}
set ys [lmap x $xs { expr {2e-6 * (1 + 2e-5 * ($x - 27) - 5e-7 * ($x - 27) ** 2)} }]
set fit [quad_fit $xs $ys 27]
near fit_y0 {lindex $fit 0} 2e-6 1e-15
near fit_c1 {lindex $fit 1} 2e-5 1e-10
near fit_c2 {lindex $fit 2} -5e-7 1e-12
near fit_eval {quad_eval $fit 125 27} [lindex $ys end] 1e-15
fails fit_two_points {quad_fit {0 27} {1 2} 27} "*3 needed*"
fails fit_same_points {quad_fit {27 27 27} {1 2 3} 27} "*three distinct*"
fails fit_nan {quad_fit {0 27 80} {1 nan 3} 27} "*not a number*"

# ---- model error: the worst of the four outputs over temperature, in both orders ----------
set circuit [case circuit_ok.txt]
near err_low_late {model_error [case model_late.txt] $circuit il} 1.5 1e-6
near err_high_late {model_error [case model_late.txt] $circuit ih} 1.0 1e-6
near err_low_early {model_error [case model_early.txt] $circuit il} 1.5 1e-6
near err_high_early {model_error [case model_early.txt] $circuit ih} 2.0 1e-6
fails err_no_temp {model_error [case model_notemp.txt] $circuit il} "*no row at 125 C*"
fails err_garbled {case model_garbled.txt} "*'nan' is not a number*"
fails err_missing {case model_none.txt} "*missing file*"
fails err_no_column {model_error [case model_late.txt] $circuit iq} "*missing column iq0*"

# ---- started and in the window ---------------------------------------------------
set kicks {kick_l kick_h}
set senses {sense_l sense_h}
set vouts {vl0 vl1 vl2 vl3 vh0 vh1 vh2 vh3}
if {[catch {check_rows $circuit circuit $kicks $senses $vouts} msg]} { miss rows_ok $msg } else { pass rows_ok }
fails rows_stalled {check_rows [case circuit_stalled.txt] circuit $kicks $senses $vouts} "*not started at 27 C (kick_h -0.400 V)*"
fails rows_window {check_rows $circuit circuit $kicks $senses $vouts {0.6 1.25}} "*window: vl0 1.300 V at -40 C*"

# ---- main's band ----------------------------------------------------------------
if {[catch {check_band $circuit circuit} msg]} { miss band_ok $msg } else { pass band_ok }
set low_out [dict replace $circuit il2 [lreplace [dict get $circuit il2] 0 0 1.5e-6]]
fails band_low {check_band $low_out circuit} "*il2 1.5e-06 A at -40 C*low range*"
set high_out [dict replace $circuit ih0 [lreplace [dict get $circuit ih0] end end 12.5e-6]]
fails band_high {check_band $high_out circuit} "*ih0 1.25e-05 A*high range*"

# ---- parameters from the block runs --------------------------------------------------
set mirror [mirror_params [case mirror_low.txt] [case mirror_high.txt] 2e-6 27]
near mirror_gain {dict get $mirror G0} 0.999 1e-9
near mirror_gain_slope {dict get $mirror G1} 0.0 1e-12
near mirror_ratio {dict get $mirror R0} 5.002 1e-9
set core [core_params [case core.txt] 3.3 2.7 27]
near core_i0 {dict get $core I0} 2e-6 1e-15
near core_a1 {dict get $core A1} 2e-5 1e-10
near core_a2 {dict get $core A2} -5e-7 1e-12
near core_line {dict get $core S} 1e-3 1e-9
fails core_same_rail {core_params [case core.txt] 3.3 3.3 27} "*too near*"

set startup [startup_params [case startup.txt] 3.3 45.02e-6 75e-6 30e-6 40e-6 65e-6 75e-6]
near startup_rail_us {expr {[dict get $startup T_RAIL] * 1e6}} [expr {7.99 - (5 + 2.699 / 3.3)}] 1e-6
near startup_en_us {expr {[dict get $startup T_EN] * 1e6}} [expr {46.99 - 45.02}] 1e-6
# vrst - vrail/2 rises through 0 between the samples at 90.4 us (-vrail/2) and 90.5 us (+vrail/2)
set rail_a [expr {3.3 * (105 - 90.4) / 30.0}]
set rail_b [expr {3.3 * (105 - 90.5) / 30.0}]
set t_mon [expr {90.4 + 0.1 * $rail_a / ($rail_a + $rail_b)}]
near startup_monitor_v {dict get $startup V_MON} [expr {3.3 * (105 - $t_mon) / 30.0}] 1e-6
fails startup_no_column {startup_params [dict remove [case startup.txt] vrst] 3.3 45.02e-6 75e-6 30e-6 40e-6 65e-6 75e-6} "*missing column vrst*"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
