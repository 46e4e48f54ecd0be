# ----------------------------------------------------------------------------
# model.tcl  real-number model against the transistors
# ----------------------------------------------------------------------------
#
#   tclsh benches/model.tcl      (a signoff command bench, from the project root)
#
# Every parameter of the model comes from a block run at the corner. The whole circuit is only
# compared with the model, never fitted to it.

source [file join [file dirname [file normalize [info script]]] twopass.tcl]

set temps {-40 0 27 80 125}
set tref 27.0
set vref 3.3
set iin 2e-6

# ---- fits and errors ---------------------------------------------------------

# quad_fit xs ys xref -> {y0 c1 c2}, the least-squares y = y0 (1 + c1 (x - xref) + c2 (x - xref)^2)
proc quad_fit {xs ys xref} {
    iref_meas::check_list quad_fit:x $xs 3
    iref_meas::check_list quad_fit:y $ys 3
    if {[llength $xs] != [llength $ys]} { fail "quad_fit: [llength $xs] x against [llength $ys] y" }
    if {[llength [lsort -unique -real $xs]] < 3} { fail "quad_fit: fewer than three distinct points" }
    foreach k {0 1 2 3 4} { set s($k) 0.0 }
    foreach k {0 1 2} { set b($k) 0.0 }
    foreach x $xs y $ys {
        set d [expr {double($x) - $xref}]
        foreach k {0 1 2 3 4} { set s($k) [expr {$s($k) + $d ** $k}] }
        foreach k {0 1 2} { set b($k) [expr {$b($k) + $y * $d ** $k}] }
    }
    set m [list [list $s(0) $s(1) $s(2)] [list $s(1) $s(2) $s(3)] [list $s(2) $s(3) $s(4)]]
    lassign [solve3 $m [list $b(0) $b(1) $b(2)]] c0 c1 c2
    if {$c0 == 0} { fail "quad_fit: the value at [iref_meas::g $xref] is 0" }
    return [list $c0 [expr {$c1 / $c0}] [expr {$c2 / $c0}]]
}

proc det3 {m} {
    lassign $m r0 r1 r2
    lassign $r0 a b c
    lassign $r1 d e f
    lassign $r2 g h i
    return [expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}]
}

# Cramer's rule; the matrices here are 3 x 3 and well scaled for a handful of points
proc solve3 {m rhs} {
    set d [det3 $m]
    if {$d == 0} { fail "quad_fit: singular fit" }
    set out {}
    foreach j {0 1 2} {
        set mj {}
        foreach row $m r $rhs { lappend mj [lreplace $row $j $j $r] }
        lappend out [expr {[det3 $mj] / $d}]
    }
    return $out
}

proc quad_eval {fit x xref} {
    lassign $fit y0 c1 c2
    set d [expr {double($x) - $xref}]
    return [expr {$y0 * (1.0 + $c1 * $d + $c2 * $d * $d)}]
}

# the row of TAB whose temp is T, as a dict column -> value
proc row_at {tab t where} {
    set temps [iref_meas::col $tab temp $where]
    set i 0
    foreach x $temps {
        if {abs($x - $t) < 1e-6} {
            set row {}
            dict for {name values} $tab { dict set row $name [lindex $values $i] }
            return $row
        }
        incr i
    }
    fail "$where: no row at [iref_meas::g $t] C"
}

# model_error model circuit prefix -> largest 100 |I_model - I_circuit| / I_circuit over the
# circuit's temperatures and the four outputs (columns PREFIX0..PREFIX3)
proc model_error {model circuit prefix} {
    set worst 0.0
    set temps [iref_meas::col $circuit temp circuit]
    iref_meas::check_list circuit:temp $temps
    foreach t $temps {
        set c [row_at $circuit $t circuit]
        set m [row_at $model $t model]
        foreach k {0 1 2 3} {
            foreach {what row} [list circuit $c model $m] {
                if {![dict exists $row $prefix$k]} { fail "$what: missing column $prefix$k" }
            }
            set ic [dict get $c $prefix$k]
            set im [dict get $m $prefix$k]
            if {$ic <= 0} { fail "circuit: $prefix$k = [iref_meas::g $ic] A at [iref_meas::g $t] C, not a sink current" }
            set worst [expr {max($worst, 100.0 * abs($im - $ic) / $ic)}]
        }
    }
    return $worst
}

# ---- parameters from the block runs ----------------------------------------------

# mirror tables (temp il0..il3 / ih0..ih3 for an input of IIN) -> G0 G1 G2 R0 R1 R2
proc mirror_params {low high iin tref} {
    set temps [iref_meas::col $low temp mirror]
    set gains {}
    set ratios {}
    foreach t $temps {
        set l [row_at $low $t mirror_low]
        set h [row_at $high $t mirror_high]
        set sl 0.0
        set sh 0.0
        foreach k {0 1 2 3} {
            set sl [expr {$sl + [dict get $l il$k]}]
            set sh [expr {$sh + [dict get $h ih$k]}]
        }
        if {$sl <= 0} { fail "mirror: no low-range output at [iref_meas::g $t] C" }
        lappend gains [expr {$sl / 4.0 / $iin}]
        lappend ratios [expr {$sh / $sl}]
    }
    lassign [quad_fit $temps $gains $tref] g0 g1 g2
    lassign [quad_fit $temps $ratios $tref] r0 r1 r2
    return [dict create G0 $g0 G1 $g1 G2 $g2 R0 $r0 R1 $r1 R2 $r2]
}

# core table (temp iref iref_alt) at VREF and VALT -> I0 A1 A2 S
proc core_params {core vref valt tref} {
    set temps [iref_meas::col $core temp core]
    set irefs [iref_meas::col $core iref core]
    set alts [iref_meas::col $core iref_alt core]
    iref_meas::check_list core:iref $irefs
    iref_meas::check_list core:iref_alt $alts
    if {abs($valt - $vref) < 0.05} { fail "core: the second rail [iref_meas::g $valt] V lies too near [iref_meas::g $vref] V" }
    set slopes {}
    foreach i $irefs a $alts {
        if {$i <= 0} { fail "core: current [iref_meas::g $i] A is not positive" }
        lappend slopes [expr {($a - $i) / $i / ($valt - $vref)}]
    }
    lassign [quad_fit $temps $irefs $tref] i0 a1 a2
    set s [expr {[tcl::mathop::+ {*}$slopes] / [llength $slopes]}]
    return [dict create I0 $i0 A1 $a1 A2 $a2 S $s]
}

# started, in main's window and band: every row of a table with kick and sense columns
proc check_rows {tab where kicks senses {vouts {}} {win {0.6 1.5}}} {
    set temps [iref_meas::col $tab temp $where]
    foreach name [concat $kicks $senses $vouts] { iref_meas::check_list $where:$name [iref_meas::col $tab $name $where] }
    set i 0
    foreach t $temps {
        foreach name $kicks {
            set v [lindex [iref_meas::col $tab $name $where] $i]
            if {$v >= $iref_meas::kick_max} { fail "$where: not started at [iref_meas::g $t] C ($name [format %.3f $v] V)" }
        }
        foreach name $senses {
            set v [lindex [iref_meas::col $tab $name $where] $i]
            if {$v <= $iref_meas::sense_min} { fail "$where: not started at [iref_meas::g $t] C ($name [format %.2f [expr {$v * 1e3}]] mV)" }
        }
        foreach name $vouts {
            set v [lindex [iref_meas::col $tab $name $where] $i]
            lassign $win lo hi
            if {$v < $lo || $v > $hi} { fail "$where: window: $name [format %.3f $v] V at [iref_meas::g $t] C lies outside $lo..$hi V" }
        }
        incr i
    }
}

# main's band: every output of every row, il* in the low range's, ih* in the high range's
proc check_band {tab where} {
    set temps [iref_meas::col $tab temp $where]
    foreach {prefix range} {il low ih high} {
        lassign [dict get $iref_meas::band $range] lo hi
        foreach k {0 1 2 3} {
            foreach t $temps i [iref_meas::col $tab $prefix$k $where] {
                if {$i < $lo || $i > $hi} {
                    fail "$where: $prefix$k [iref_meas::g $i] A at [iref_meas::g $t] C lies outside main's band for the $range range"
                }
            }
        }
    }
}

# start-up table (time vrail icopy vrst) -> T_RAIL T_EN V_MON
proc startup_params {tab vdd t_en t_fall tf_a tf_b te_a te_b} {
    foreach name {time vrail icopy vrst} { iref_meas::check_list startup:$name [iref_meas::col $tab $name startup] 2 }
    set ts [iref_meas::col $tab time startup]
    set rail [iref_meas::col $tab vrail startup]
    set iref [iref_meas::col $tab icopy startup]
    set rst [iref_meas::col $tab vrst startup]
    set n [llength [lmap t $ts { if {$t > $tf_b} break; set t }]]
    set t_rail [iref_meas::settle [lrange $ts 0 $n-1] [lrange $rail 0 $n-1] [lrange $iref 0 $n-1] $vdd 1 $tf_a $tf_b]
    set final [iref_meas::avg_window $ts $iref $te_a $te_b]
    set t_en_settle [iref_meas::settle_from $ts $iref $t_en $final 1 $te_b]
    set above [lmap r $rst v $rail { expr {$r - 0.5 * $v} }]
    set t_mon [iref_meas::first_rise $ts $above 0.0 $t_fall]
    set v_mon [iref_meas::interp $ts $rail $t_mon]
    return [dict create T_RAIL $t_rail T_EN $t_en_settle V_MON $v_mon]
}

# ---- decks -------------------------------------------------------------------

proc head {title} {
    return [join [list "* $title" \
        ".include $::env(SIGNOFF_HEADER)" \
        ".include $::env(SIGNOFF_NETLIST)" \
        $::solver_options] \n]
}

# the mirror's four outputs on the benches' loads, its controls at rail levels
proc mirror_deck {temps vdd vcore iin} {
    set control {}
    foreach t $temps {
        foreach {range rng rngb} [list low 0 $vdd high $vdd 0] {
            set p [string index $range 0]
            lappend control "option temp=$t" "alter vrng dc=$rng" "alter vrngb dc=$rngb" op \
                "let ${p}0 = i(v.xl0.vs)" "let ${p}1 = i(v.xl1.vs)" "let ${p}2 = i(v.xl2.vs)" "let ${p}3 = i(v.xl3.vs)" \
                "let viref = v(iref)" "let vicas = v(icas)" \
                "echo \"$t \$&${p}0 \$&${p}1 \$&${p}2 \$&${p}3 \$&viref \$&vicas\" >> mirror_$range.txt" \
                "destroy all"
        }
    }
    return "[head {output mirror fed by ideal currents}]
.include [file join $::root benches/fixture.spice]
Xmir VDDIO 0 iref icas en enb rng rngb rst ng ncas out0 out1 out2 out3 iref_out_mirror
Xl0 out0 vload bench_load
Xl1 out1 vload bench_load
Xl2 out2 vload bench_load
Xl3 out3 vload bench_load
Vrail vrail_src 0 $vdd
Vcore vcore_src 0 $vcore
Vlogic_en en_logic 0 0
Vlogic_range range_logic 0 0
Iin VDDIO iref $iin
Icas VDDIO icas [expr {$iin / 2.0}]
Ven VDDIO en 0
Venb enb 0 0
Vrst rst 0 0
Vrng rng 0 0
Vrngb rngb 0 $vdd
.control
echo \"temp il0 il1 il2 il3 viref vicas\" > mirror_low.txt
echo \"temp ih0 ih1 ih2 ih3 viref vicas\" > mirror_high.txt
[join $control \n]
.endc
.end
"
}

# the core, the CTAT pair, the OTA and the start-up as iref_top joins them, with its wire loads;
# the reference and cascode copies end in sources at the mirror's input voltages (vload_ref,
# vload_cas), scaled down with the rail below 3.3 V. A fixed source there held the copies' drains
# above a dead rail, and ngspice found a Q3 collector singular at power-up.
proc core_circuit {} {
    return "Xcore VDDIO 0 va vb pg md_g ota_tail iref icas pg iref_ptat_core
Xctat va vb 0 iref_ctat_pair
Xota VDDIO 0 va vb md_g ota_tail iref_ota
Xsu VDDIO 0 va md_g pg en enb rst iref_startup
Cw_pg pg 0 20f
Cw_va va 0 16f
Cw_vb vb 0 16f
Cw_md md_g 0 16f
Cw_tail ota_tail 0 6f
Cw_iref iref 0 20f
Cw_icas icas 0 20f
Cw_rst rst 0 20f
Viref iref iref_load 0
Vicas icas icas_load 0
Vload_ref load_ref 0 0
Vload_cas load_cas 0 0
Bload_ref iref_load 0 v = v(load_ref) * min(v(VDDIO) / $::vref, 1)
Bload_cas icas_load 0 v = v(load_cas) * min(v(VDDIO) / $::vref, 1)
Ben en 0 v = v(VDDIO) * v(en_logic)
Benb enb 0 v = v(VDDIO) * (1 - v(en_logic))"
}

# one power-up a temperature: 3.3 V from 2 us, then VALT from 37 us
proc core_deck {temps loads valt} {
    set control {}
    foreach t $temps {
        lassign [dict get $loads $t] viref vicas
        lappend control "option temp=$t" "alter vload_ref dc=$viref" "alter vload_cas dc=$vicas" \
            "tran 20n 55u 0 50n uic" \
            "meas tran iref avg i(viref) from=30u to=35u" \
            "meas tran iref_alt avg i(viref) from=50u to=55u" \
            "let kick = v(xsu.kon) - v(xsu.koff)" \
            "let sense = v(va) - v(xsu.v3)" \
            "meas tran kick_a max kick from=30u to=35u" \
            "meas tran kick_b max kick from=50u to=55u" \
            "meas tran sense_a min sense from=30u to=35u" \
            "meas tran sense_b min sense from=50u to=55u" \
            "echo \"$t \$&iref \$&iref_alt \$&kick_a \$&kick_b \$&sense_a \$&sense_b\" >> core.txt" \
            "destroy all"
    }
    return "[head {core with its start-up, loaded as the output mirror loads it}]
[core_circuit]
Vrail VDDIO 0 pwl(0 0 1u 0 2u $::vref 36u $::vref 37u $valt)
Vlogic_en en_logic 0 1
.control
save i(viref) v(va) v(xsu.kon) v(xsu.koff) v(xsu.v3)
echo \"temp iref iref_alt kick_a kick_b sense_a sense_b\" > core.txt
[join $control \n]
.endc
.end
"
}

# at the corner's temperature: the rail up in 1 us at 5 us, EN low from 40 to 45 us, then the rail
# down to 0 V from 75 to 105 us for the rail monitor
proc startup_deck {load vdd} {
    lassign $load viref vicas
    return "[head {start-up of the core}]
[core_circuit]
Vrail VDDIO 0 pwl(0 0 5u 0 6u $vdd 75u $vdd 105u 0)
Vlogic_en en_logic 0 pwl(0 1 40u 1 40.02u 0 45u 0 45.02u 1)
.control
alter vload_ref dc=$viref
alter vload_cas dc=$vicas
save i(viref) v(VDDIO) v(rst)
tran 20n 105u 0 50n uic
set wr_singlescale
set wr_vecnames
let vrail = v(VDDIO)
let icopy = i(viref)
let vrst = v(rst)
wrdata startup.txt vrail icopy vrst
.endc
.end
"
}

# the whole circuit as benches/drift.sp runs it, at the model's temperatures
proc circuit_deck {temps} {
    set control {}
    foreach t $temps {
        lappend control "option temp=$t" "tran 20n 90u 0 50n uic"
        foreach k {0 1 2 3} {
            lappend control "meas tran il$k avg i(v.xl$k.vs) from=40u to=50u" "meas tran ih$k avg i(v.xl$k.vs) from=80u to=90u" \
                "meas tran vl$k avg v(out$k) from=40u to=50u" "meas tran vh$k avg v(out$k) from=80u to=90u"
        }
        lappend control "let kick = v(xdut.xloop.xsu.kon) - v(xdut.xloop.xsu.koff)" \
            "let sense = v(xdut.xloop.va) - v(xdut.xloop.xsu.v3)" \
            "meas tran kick_l max kick from=40u to=50u" "meas tran kick_h max kick from=80u to=90u" \
            "meas tran sense_l min sense from=40u to=50u" "meas tran sense_h min sense from=80u to=90u" \
            "echo \"$t \$&il0 \$&il1 \$&il2 \$&il3 \$&ih0 \$&ih1 \$&ih2 \$&ih3 \$&vl0 \$&vl1 \$&vl2 \$&vl3 \$&vh0 \$&vh1 \$&vh2 \$&vh3 \$&kick_l \$&kick_h \$&sense_l \$&sense_h\" >> circuit.txt" \
            "destroy all"
    }
    return "[head {whole circuit over temperature}]
.include [file join $::root top/iref_top.spice]
.include [file join $::root benches/fixture.spice]
Xdut VDDIO VDD 0 EN RANGE out0 out1 out2 out3 iref_top
Xl0 out0 vload bench_load
Xl1 out1 vload bench_load
Xl2 out2 vload bench_load
Xl3 out3 vload bench_load
Vrail vrail_src 0 pwl(0 0 1u 0 11u {vdd})
Vcore vcore_src 0 pwl(0 0 2u {vcore})
Ven en_logic 0 pwl(0 0 12u 0 12.02u {vcore})
Vrg range_logic 0 pwl(0 0 50u 0 50.02u {vcore})
.control
save i(v.xl0.vs) i(v.xl1.vs) i(v.xl2.vs) i(v.xl3.vs) v(out0) v(out1) v(out2) v(out3) v(xdut.xloop.va) v(xdut.xloop.xsu.kon) v(xdut.xloop.xsu.koff) v(xdut.xloop.xsu.v3)
echo \"temp il0 il1 il2 il3 ih0 ih1 ih2 ih3 vl0 vl1 vl2 vl3 vh0 vh1 vh2 vh3 kick_l kick_h sense_l sense_h\" > circuit.txt
[join $control \n]
.endc
.end
"
}

# ---- the model in Icarus -------------------------------------------------------

proc run_model {params temps vdd vcore} {
    write_text model_temps.txt "[join $temps \n]\n"
    set defs {}
    dict for {name value} $params { lappend defs -Piref_model_run.$name=$value }
    lappend defs -Piref_model_run.VDDIO_V=$vdd -Piref_model_run.VDD_V=$vcore
    set sources [list [file join $::root model/iref_model.sv] [file join $::root model/iref_model_run.sv]]
    if {[catch {exec iverilog -g2012 -o model.vvp {*}$defs {*}$sources > iverilog.log 2>@1} msg]} {
        fail "iverilog failed: [lindex [split $msg \n] 0] (log iverilog.log)"
    }
    file delete -force model.txt
    if {[catch {exec vvp -n model.vvp > vvp.log 2>@1} msg]} {
        fail "vvp failed: [lindex [split $msg \n] 0] (log vvp.log)"
    }
    return [iref_meas::read_table model.txt]
}

# ---- main --------------------------------------------------------------------

proc env_number {name} {
    set v [env_path $name]
    if {![iref_meas::isnum $v]} { fail "$name = '$v' is not a number" }
    return $v
}

proc model_main {} {
    global temps tref vref iin
    set dir [env_path SIGNOFF_DIR]
    env_path SIGNOFF_HEADER
    env_path SIGNOFF_NETLIST
    set vdd [env_number SIGNOFF_VDD]
    set vcore [env_number SIGNOFF_VCORE]
    set tcorner [env_number SIGNOFF_TEMP]
    cd $dir
    write_spiceinit

    # output mirror
    write_text mirror.sp [mirror_deck $temps $vdd $vcore $iin]
    run_ngspice mirror.sp mirror.log
    set low [iref_meas::read_table mirror_low.txt]
    set high [iref_meas::read_table mirror_high.txt]
    set mirror [mirror_params $low $high $iin $tref]
    set loads {}
    foreach t [concat $temps [list $tcorner]] {
        if {[dict exists $loads $t]} { continue }
        if {$t in $temps} {
            set row [row_at $low $t mirror_low]
            dict set loads $t [list [dict get $row viref] [dict get $row vicas]]
        } else {
            set vs [iref_meas::col $low viref mirror_low]
            set vc [iref_meas::col $low vicas mirror_low]
            set ts [iref_meas::col $low temp mirror_low]
            dict set loads $t [list [iref_meas::interp $ts $vs $t] [iref_meas::interp $ts $vc $t]]
        }
    }

    # core against temperature and rail
    set valt [expr {abs($vdd - $vref) > 0.05 ? $vdd : 3.6}]
    write_text core.sp [core_deck $temps $loads $valt]
    run_ngspice core.sp core.log
    set core [iref_meas::read_table core.txt]
    check_rows $core core {kick_a kick_b} {sense_a sense_b}
    set coreset [core_params $core $vref $valt $tref]

    # start-up delays and rail monitor at the corner's temperature
    write_text startup.sp [startup_deck [dict get $loads $tcorner] $vdd]
    run_ngspice startup.sp startup.log
    set startup [startup_params [iref_meas::read_table startup.txt] $vdd 45.02e-6 75e-6 30e-6 40e-6 65e-6 75e-6]

    set params [dict merge $coreset $mirror $startup]
    set text {}
    dict for {name value} $params { append text [format "%-8s %.10e\n" $name $value] }
    write_text model.par $text

    # model and transistors
    set model [run_model $params $temps $vdd $vcore]
    write_text circuit.sp [circuit_deck $temps]
    run_ngspice circuit.sp circuit.log
    set circuit [iref_meas::read_table circuit.txt]
    check_rows $circuit circuit {kick_l kick_h} {sense_l sense_h} {vl0 vl1 vl2 vl3 vh0 vh1 vh2 vh3}
    check_band $circuit circuit

    set lines {}
    lappend lines [format "i0_ua = %.6g" [expr {[dict get $params I0] * 1e6}]]
    lappend lines [format "gain = %.6g" [dict get $params G0]]
    lappend lines [format "range_ratio = %.6g" [dict get $params R0]]
    lappend lines [format "t_rail_us = %.6g" [expr {[dict get $params T_RAIL] * 1e6}]]
    lappend lines [format "t_en_us = %.6g" [expr {[dict get $params T_EN] * 1e6}]]
    lappend lines [format "v_mon_v = %.6g" [dict get $params V_MON]]
    lappend lines [format "err_low_pct = %.6g" [model_error $model $circuit il]]
    lappend lines [format "err_high_pct = %.6g" [model_error $model $circuit ih]]
    puts [join $lines \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {model_main} msg]} {
        puts stderr "model: [lindex [split $msg \n] 0]"
        exit 1
    }
}
