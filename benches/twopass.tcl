# ----------------------------------------------------------------------------
# twopass.tcl  benches about a settled transient
# ----------------------------------------------------------------------------
#
#   tclsh benches/twopass.tcl stb|psr|line|line_held      (a signoff command bench)
#
# ngspice's own transient operating point stops at Q1 at ss_2v7_m40c and on the extracted core,
# so each case runs twice: a transient start of the circuit, then the same circuit with .nodeset
# from the transient's end, whose operating point must agree with it within 1 mV at VA, VB, PG
# and the OTA output before the AC runs or rail steps from it are judged.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas/iref_meas.tcl]

proc fail {msg} {
    error $msg
}

proc env_path {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set" }
    return $::env($name)
}

# ---- bench table -------------------------------------------------------------
# circuit file, probe nodes (VA VB PG OTA output), the start-up's instance and cases {range_hi table}
set benches {
    stb {
        circuit benches/stb_circuit.spi
        probes  {xdut.va xdut.vb xdut.pg oo}
        startup xdut.xsu
        cases   {{1 stb}}
    }
    psr {
        circuit benches/psr_circuit.spi
        probes  {xdut.xloop.va xdut.xloop.vb xdut.xloop.pg xdut.ota_out}
        startup xdut.xloop.xsu
        cases   {{0 psr_low} {1 psr_high}}
    }
    line {
        circuit benches/line_circuit.spi
        probes  {xdut.xloop.va xdut.xloop.vb xdut.xloop.pg xdut.ota_out}
        startup xdut.xloop.xsu
        control benches/line_rail.ctl
        cases   {{0 line_low} {1 line_high}}
    }
    line_held {
        circuit benches/line_held_circuit.spi
        probes  {xdut.xloop.va xdut.xloop.vb xdut.xloop.pg xdut.ota_out}
        startup xdut.xloop.xsu
        control benches/line_rail.ctl
        cases   {{0 line_low} {1 line_high}}
    }
}
set tolerance 1e-3

# ---- decks -------------------------------------------------------------------
# The solver options of signoff/iref.toml, for the command benches' own decks (op.tcl and
# model.tcl too). Without rshunt ngspice 45's KLU ends the op from .nodeset with 'doAnalyses: out
# of memory'.
set solver_options ".options klu rshunt=1e12 abstol=1e-13 chgtol=1e-15 trtol=3 method=gear reltol=1e-4 itl4=200 vntol=1e-5"

proc deck_head {title range} {
    return [join [list "* $title" \
        ".include $::env(SIGNOFF_HEADER)" \
        ".include $::env(SIGNOFF_NETLIST)" \
        ".param range_hi=$range" \
        $::solver_options \
        ".include [file join $::root $::circuit]"] \n]
}

# the transient start: rails, EN and RANGE as in the main bench, then 100 us to settle
proc deck_start {range} {
    return "[deck_head {transient start} $range]
.control
set filetype=ascii
tran 20n 110u 109u 50n uic
write start.raw
quit
.endc
.end
"
}

proc deck_ac {range table} {
    set probes [join [lmap n $::probes { string cat "v($n)" }]]
    return "[deck_head {AC about the transient's end} $range]
.include nodeset.spi
.control
op
set wr_singlescale
set wr_vecnames
wrdata op_$table.txt $probes
[string map [list @table@ $table] [read_text [file join $::root $::control]]]
quit
.endc
.end
"
}

proc read_text {path} {
    if {[catch {open $path r} f]} { fail "cannot read $path" }
    set t [read $f]
    close $f
    return $t
}

proc write_text {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# the kit's compiled models, one thread
proc write_spiceinit {} {
    set init [list {set num_threads=1}]
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        lappend init "osdi '$::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/$model.osdi'"
    }
    write_text .spiceinit "[join $init \n]\n"
}

proc run_ngspice {deck log} {
    if {[catch {exec ngspice -b $deck > $log 2>@1} msg]} {
        fail "ngspice $deck failed: [lindex [split $msg \n] 0] (log $log)"
    }
    if {[catch {exec grep -ciE "error|timestep too small|singular matrix|too few args" $log} n] == 0 && $n > 0} {
        fail "ngspice $deck reported an error (log $log)"
    }
}

# ---- the transient's last point, from an ASCII raw file ------------------------
proc raw_last_point {path} {
    set lines [split [read_text $path] \n]
    set names {}
    set nvars -1
    set state head
    foreach line $lines {
        switch $state {
            head {
                if {[regexp {^No\. Variables:\s*(\d+)} $line -> nvars]} { continue }
                if {[string match Variables:* $line]} { set state vars; continue }
            }
            vars {
                if {[string match Values:* $line]} { set state values; set point {}; continue }
                lassign $line index name kind
                lappend names $name $kind
            }
            values {
                set fields [regexp -all -inline {\S+} $line]
                if {[llength $fields] == 0} { continue }
                if {[llength $point] == 0 || [llength $point] == $nvars} {
                    if {[llength $fields] != 2} { fail "$path: garbled point line '$line'" }
                    set point [list [lindex $fields 1]]
                } else {
                    if {[llength $fields] != 1} { fail "$path: garbled value line '$line'" }
                    lappend point [lindex $fields 0]
                }
            }
        }
    }
    if {$state ne "values" || $nvars <= 0 || [llength $names] != 2 * $nvars} { fail "$path: no table" }
    if {[llength $point] != $nvars} { fail "$path: last point incomplete" }
    set last {}
    foreach {name kind} $names value $point {
        if {![iref_meas::isnum $value]} { fail "$path: $name = '$value' is not a number" }
        dict set last $name [list $kind $value]
    }
    return $last
}

# ---- the operating point, from a one-row wrdata table -----------------------
proc read_op {path} {
    set op {}
    dict for {name values} [iref_meas::read_table $path] {
        if {[llength $values] != 1} { fail "$path: want one row, not [llength $values]" }
        dict set op $name [lindex $values 0]
    }
    return $op
}

# ---- the operating point against the transient, every probe within tolerance ---
proc op_check {last op probes table tolerance} {
    set lines {}
    foreach node $probes {
        set name v($node)
        if {![dict exists $last $name]} { fail "$table: no node $name in the transient" }
        if {![dict exists $op $name]} { fail "$table: no column $name in the operating point" }
        set dev [expr {abs([dict get $op $name] - [lindex [dict get $last $name] 1])}]
        lappend lines [format "opdev_%s_%s_mv = %.4f" $table [string map {. _} $node] [expr {$dev * 1e3}]]
        if {$dev > $tolerance} {
            fail "$table: the operating point lies [format %.3f [expr {$dev * 1e3}]] mV from the transient at $name (at most [expr {$tolerance * 1e3}] mV): no figure"
        }
    }
    return $lines
}

# ---- a started core at the transient's end, within main's band ------------------
proc started_check {last va startup range table} {
    set value {}
    foreach name [list v($va) v($startup.kon) v($startup.koff) v($startup.v3) \
            i(v.xl0.vs) i(v.xl1.vs) i(v.xl2.vs) i(v.xl3.vs)] {
        if {![dict exists $last $name]} { fail "$table: no $name in the transient" }
        dict set value $name [lindex [dict get $last $name] 1]
    }
    set kick [expr {[dict get $value v($startup.kon)] - [dict get $value v($startup.koff)]}]
    set sense [expr {[dict get $value v($va)] - [dict get $value v($startup.v3)]}]
    set mean [expr {([dict get $value i(v.xl0.vs)] + [dict get $value i(v.xl1.vs)] \
        + [dict get $value i(v.xl2.vs)] + [dict get $value i(v.xl3.vs)]) / 4.0}]
    if {$kick >= $iref_meas::kick_max} {
        fail [format "%s: not started: the start-up still kicks (kick %.3f V): no figure" $table $kick]
    }
    if {$sense <= $iref_meas::sense_min} {
        fail [format "%s: not started: va - v3 %.2f mV: no figure" $table [expr {$sense * 1e3}]]
    }
    lassign [dict get $iref_meas::band [expr {$range ? "high" : "low"}]] lo hi
    if {$mean < $lo || $mean > $hi} {
        fail [format "%s: band: the four-output mean %.4g uA lies outside main's band %.4g..%.4g uA: no figure" \
            $table [expr {$mean * 1e6}] [expr {$lo * 1e6}] [expr {$hi * 1e6}]]
    }
    return [format "iout_%s_ua = %.5g" $table [expr {$mean * 1e6}]]
}

# ---- the line benches' two rail steps in one table, as meas/post.tcl reads it ----------
# Each table: vdd, i0..i3 v0..v3 kick sense dv; both over the same rail points.
proc join_line_tables {low high} {
    set names {}
    set columns {}
    foreach {from to} {vdd vdd i0 il0 i1 il1 i2 il2 i3 il3} { lappend names $to; lappend columns [dict get $low $from] }
    foreach k {0 1 2 3} { lappend names ih$k; lappend columns [dict get $high i$k] }
    foreach k {0 1 2 3} { lappend names vl$k; lappend columns [dict get $low v$k] }
    foreach k {0 1 2 3} { lappend names vh$k; lappend columns [dict get $high v$k] }
    foreach {name table from} {kick_l low kick kick_h high kick sense_l low sense sense_h high sense dv_l low dv dv_h high dv} {
        lappend names $name
        lappend columns [dict get [set $table] $from]
    }
    set rails [dict get $high vdd]
    if {[llength $rails] != [llength [lindex $columns 0]]} { fail "the two tables have [llength [lindex $columns 0]] and [llength $rails] points" }
    foreach a [lindex $columns 0] b $rails {
        if {abs($a - $b) > 1e-9} { fail "the two tables differ at $a V and $b V" }
    }
    set text "[join $names]\n"
    set n [llength [lindex $columns 0]]
    for {set i 0} {$i < $n} {incr i} {
        append text [join [lmap c $columns { format %.10e [lindex $c $i] }]] \n
    }
    return $text
}

# ---- main --------------------------------------------------------------------
proc main {argv} {
    global benches bench circuit probes root tolerance control
    if {[llength $argv] != 1 || ![dict exists $benches [lindex $argv 0]]} {
        puts stderr "usage: tclsh benches/twopass.tcl stb|psr|line|line_held"
        exit 2
    }
    set bench [lindex $argv 0]
    set circuit [dict get $benches $bench circuit]
    set probes [dict get $benches $bench probes]
    set control benches/${bench}_ac.ctl
    if {[dict exists $benches $bench control]} { set control [dict get $benches $bench control] }
    set dir [env_path SIGNOFF_DIR]
    env_path SIGNOFF_HEADER
    env_path SIGNOFF_NETLIST
    cd $dir

    write_spiceinit

    foreach case [dict get $benches $bench cases] {
        lassign $case range table

        # pass 1: transient start
        write_text start_$table.sp [deck_start $range]
        file delete -force start.raw
        run_ngspice start_$table.sp start_$table.log
        set last [raw_last_point start.raw]
        puts [started_check $last [lindex $probes 0] [dict get $benches $bench startup] $range $table]
        set nodeset {}
        dict for {name kv} $last {
            lassign $kv kind value
            if {$kind ne "voltage" || [string first # $name] >= 0} { continue }
            lappend nodeset ".nodeset $name=$value"
        }
        write_text nodeset.spi "[join $nodeset \n]\n"

        # pass 2: operating point from the nodeset, then AC
        write_text ac_$table.sp [deck_ac $range $table]
        run_ngspice ac_$table.sp ac_$table.log
        foreach line [op_check $last [read_op op_$table.txt] $probes $table $tolerance] { puts $line }
    }

    # ---- figures -----------------------------------------------------------------
    if {$bench eq "psr"} {
        set par "fpsr 1e6\n"
        foreach {table key} {psr_low idc_low psr_high idc_high} {
            set rows [split [string trim [read_text $table.par]] \n]
            foreach row $rows {
                lassign $row k v
                if {$k eq "vdd" && $table eq "psr_low"} { append par "vdd $v\n" }
                if {$k eq "idc"} { append par "$key $v\n" }
            }
        }
        write_text psr.par $par
    }
    set post $bench
    if {$bench in {line line_held}} {
        write_text line.txt [join_line_tables [iref_meas::read_table line_low.txt] [iref_meas::read_table line_high.txt]]
        write_text line.par "vref 3.3\nwin_lo 0.6\nwin_hi 1.5\n"
        set post line
    }
    if {[catch {exec tclsh [file join $root meas/post.tcl] $post $dir 2>@1} out]} {
        puts $out
        fail "post.tcl $post failed"
    }
    puts $out
}

# sourced by the tests: procedures only
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {main $::argv} msg]} {
        puts stderr "twopass: [lindex [split $msg \n] 0]"
        exit 1
    }
}
