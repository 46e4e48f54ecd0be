# ----------------------------------------------------------------------------
# record.tcl  crossings and long Monte Carlo, with their record
# ----------------------------------------------------------------------------
#
#   tclsh sweeps/record.tcl crossings|montecarlo ?CORES?
#
# Runs `signoff sim` once for each entry below and writes every row that it printed, met or not,
# into doc/crossings.md or doc/montecarlo.md. A run that prints no row is recorded as such. A row
# whose own corners or `at` values the run contradicts (settle_ss_3v6 in a run at 2.7 V) is not
# listed, and the record names it with the condition that the run overrode.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas/datasheet.tcl]

# the commit that runs, taken before any record is rewritten
if {[catch {exec git -C $root describe --always --dirty} commit]} { set commit "an unknown commit" }

# ---- runs --------------------------------------------------------------------
# crossing label, configuration, corner, --at, extra options
set crossings {
    {"slow, cold, high rail"          signoff/iref.toml   ss_2v7_m40c        vdd=3.6 {}}
    {"fast, hot, low rail"            signoff/iref.toml   ff_3v6_125c        vdd=2.7 {}}
    {"slow MOS and npn, low rppd"     sweeps/crossings.toml ss_resbcs_2v7_m40c {}    {}}
    {"fast MOS and npn, high rppd"    sweeps/crossings.toml ff_reswcs_3v6_125c {}    {}}
}
# each block's shortest bench: core and outputs, operating point, loop, start-up, range switch
set crossing_benches {main op stb startup rangechange}
# rows that the specification holds at typical alone
set typical_rows {main_low_tt main_high_tt quiescent}

# label, configuration, bench, corner, options
set montecarlo {
    {"mismatch, 200 samples, seed 2027"            signoff/iref.toml mismatch tt_3v3_27c  {--samples 200 --seed 2027}}
    {"start-up at ss, 1 us ramp, 100 samples, seed 2027" signoff/iref.toml startup ss_2v7_m40c {--samples 100 --seed 2027 --at tramp=1u --at vdd=2.7}}
}

# ---- row conditions ------------------------------------------------------------
# the values of a TOML array or scalar, quotes removed
proc toml_values {text} {
    set text [string trim $text]
    if {[string index $text 0] eq "\["} { set text [string range $text 1 end-1] }
    return [lmap item [split $text ,] { string trim [string trim $item] \" }]
}

# row name -> {corners LIST at {KEY LIST ...}} for every [[spec]] of a configuration
proc row_conditions {config} {
    set conditions {}
    foreach table [datasheet::config_tables $config] {
        lassign $table kind entry
        if {$kind ne "spec"} { continue }
        set corners {}
        set at {}
        if {[dict exists $entry corners]} { set corners [toml_values [dict get $entry corners]] }
        if {[dict exists $entry at]} {
            set body [string range [string trim [dict get $entry at]] 1 end-1]
            foreach {- key value} [regexp -all -inline {(\w+)\s*=\s*(\[[^\]]*\]|"[^"]*"|[^,\s]+)} $body] {
                dict set at $key [toml_values $value]
            }
        }
        dict set conditions [dict get $entry name] [list corners $corners at $at]
    }
    return $conditions
}

proc same_value {a b} {
    if {[string is double -strict $a] && [string is double -strict $b]} { return [expr {$a == $b}] }
    return [expr {$a eq $b}]
}

# the condition of a row that the run overrides ("" when the run holds them all); overrides are
# the run's --at pairs, KEY=VALUE
proc overridden {condition corner overrides} {
    set corners [dict get $condition corners]
    if {[llength $corners] && $corner ni $corners} { return "corners [join $corners {, }]" }
    foreach pair $overrides {
        lassign [split $pair =] key value
        if {![dict exists $condition at $key]} { continue }
        set allowed [dict get $condition at $key]
        set held 0
        foreach item $allowed { if {[same_value $item $value]} { set held 1 } }
        if {!$held} { return "$key=[join $allowed {, }]" }
    }
    return ""
}

# ---- one run -----------------------------------------------------------------
# Returns {command rows left}; rows are {name state text}, state met, missed or unmeasured; left
# are {name condition} for the rows whose conditions the run overrode.
proc run_sim {config benches corner options cores tag} {
    set out [file join build sweeps $tag]
    set cmd [list signoff sim $config {*}$benches --corner $corner -j $cores --out $out {*}$options]
    set overrides {}
    foreach {flag value} $options { if {$flag eq "--at"} { lappend overrides $value } }
    set conditions [row_conditions $config]
    catch {exec {*}$cmd 2>@1} log
    set rows {}
    set left {}
    foreach line [split $log \n] {
        if {[regexp {^row ([^,]+), (met|missed|not measured)[^:]*: (.*)$} $line -> name state text]} {
            if {$name in $::typical_rows} { continue }
            if {[dict exists $conditions $name]} {
                set condition [overridden [dict get $conditions $name] $corner $overrides]
                if {$condition ne ""} { lappend left [list $name $condition]; continue }
            }
            if {$state eq "not measured"} { set state unmeasured }
            lappend rows [list $name $state $text]
        }
    }
    return [list [join $cmd] $rows $left]
}

proc cell {text} { return [string map {| /} $text] }

# ---- record ------------------------------------------------------------------
proc write_record {path title intro table_intro records} {
    set met 0
    set other 0
    set body {}
    set commands {}
    set n 0
    set notes {}
    foreach rec $records {
        lassign $rec label bench cmd rows left
        incr n
        lappend commands "$n. `$cmd`"
        if {[llength $left]} {
            set words [lmap item $left { lassign $item name condition; format "%s (%s)" $name $condition }]
            lappend notes "Run $n printed rows whose own conditions it overrode, which are not listed: [join $words {, }]."
        }
        if {[llength $rows] == 0} {
            lappend body "| $n | [cell $label] | $bench | (none) | no row printed | the run gave no figure |"
            incr other
            continue
        }
        foreach row $rows {
            lassign $row name state text
            if {$state eq "met"} { incr met } else { incr other }
            lappend body "| $n | [cell $label] | $bench | $name | $state | [cell $text] |"
        }
    }
    set f [open $path w]
    puts $f "# $title\n"
    puts $f "Generated by `make [file rootname [file tail $path]]` (sweeps/record.tcl) on [clock format [clock seconds] -format {%Y-%m-%d} -gmt 1], on commit $::commit; do not edit.\n"
    puts $f "## 1. Runs\n"
    puts $f "$intro\n"
    puts $f [join $commands \n]
    puts $f "\n## 2. Rows\n"
    puts $f "$table_intro Of [expr {$met + $other}] results, $met are met and $other are missed or unmeasured.\n"
    puts $f "| run | case | benches | row | state | figure |"
    puts $f "|---|---|---|---|---|---|"
    puts $f [join $body \n]
    if {[llength $notes]} { puts $f "\n[join $notes \n\n]" }
    close $f
    return [list $met $other]
}

# ---- main --------------------------------------------------------------------
proc record_main {argv} {
    global crossings crossing_benches montecarlo root
    if {[llength $argv] < 1 || [lindex $argv 0] ni {crossings montecarlo}} {
        puts stderr "usage: tclsh sweeps/record.tcl crossings|montecarlo ?CORES?"
        exit 2
    }
    lassign $argv what cores
    if {$cores eq ""} { set cores 4 }
    cd $root
    set records {}

    if {$what eq "crossings"} {
        set k 0
        foreach c $crossings {
            lassign $c label config corner at extra
            set options [list --samples 0 {*}$extra]
            if {$at ne ""} { lappend options --at $at }
            lassign [run_sim $config $crossing_benches $corner $options $cores x[incr k]] cmd rows left
            lappend records [list $label [join $crossing_benches {, }] $cmd $rows $left]
            puts "$label: [llength $rows] rows"
        }
        lassign [write_record doc/crossings.md "Crossings" \
            "Each bench below ran once, on the schematic view (drawn blocks: their extracted netlists), at a crossing that the specification's ranges allow beyond the three sign-off corners, with mismatch left out (`--samples 0`). Rows held at typical alone (main_low_tt, main_high_tt, quiescent) are left out. The passives' crossings are the corners of sweeps/crossings.toml." \
            "Table 1 lists every row that each run printed, with its state and figure against the row's own limit." $records] met other
    } else {
        set k 0
        foreach m $montecarlo {
            lassign $m label config bench corner options
            lassign [run_sim $config $bench $corner $options $cores m[incr k]] cmd rows left
            lappend records [list $label $bench $cmd $rows $left]
            puts "$label: [llength $rows] rows"
        }
        lassign [write_record doc/montecarlo.md "Long Monte Carlo" \
            "Each bench below ran with more mismatch samples than CI takes and under another seed (2027), on the schematic view (drawn blocks: their extracted netlists)." \
            "Table 1 lists every row that each run printed; a row with samples gives its statistic over all of them." $records] met other
    }
    puts "$met met, $other missed or unmeasured"
}

# sourced by the tests: procedures only
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    record_main $::argv
}
