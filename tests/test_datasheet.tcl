# ----------------------------------------------------------------------------
# test_datasheet.tcl  known answers of meas/datasheet.tcl
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source meas/datasheet.tcl

set passed 0
set failed 0
set cases tests/cases/datasheet

proc pass {name} { incr ::passed; puts "ok   $name" }
proc miss {name why} { incr ::failed; puts "MISS $name: $why" }

proc same {name script want} {
    if {[catch {uplevel 1 $script} got]} { miss $name "error: $got"; return }
    if {$got eq $want} { pass $name } else { miss $name "got '$got', want '$want'" }
}

proc fails {name script {pattern *}} {
    if {![catch {uplevel 1 $script} got]} { miss $name "no error"; return }
    if {[string match -nocase $pattern $got]} { pass $name } else { miss $name "error '$got'" }
}

# one row of the table as a list of its cells
proc cells {values name} {
    lassign [datasheet::table $::cases/report_ok.json $::cases/$values $::cases/config.toml] verdict table
    foreach line [split $table \n] {
        set fields [lmap cell [lrange [split $line |] 1 end-1] { string trim $cell }]
        if {[lindex $fields 0] eq $name} { return $fields }
    }
    error "no row $name"
}

if {[catch {

# ---- configuration ---------------------------------------------------------------
lassign [datasheet::config_rows $cases/config.toml] rows drawn
same config_order {lmap row $rows { dict get $row name }} {main_low drift_low drift_low_stretch model_low match_out0 settle mismatch_mean}
same config_drawn {set drawn} core
same config_quoted {dict get [lindex $rows 0] about} {low-range output current, "untrimmed"}
same config_limit {dict get [lindex $rows 0] limit} {at least 1.6, at most 2.4}
same config_stretch {dict get [lindex $rows 2] stretch} true

# ---- known answer, in both orders of the values ---------------------------------------
foreach values {values_ok.csv values_reversed.csv} {
    set tag [file rootname $values]
    same ${tag}_main_low {cells $values main_low} \
        {main_low {at least 1.6, at most 2.4} uA 2.0059 1.826 2.2102 {2.2102 at ff_3v6_125c} {extracted core} main/ff_3v6_125c met}
    same ${tag}_drift_low {lrange [cells $values drift_low] 3 end} \
        {0.4 0.4 0.5145 {0.5145 at ss_2v7_m40c} {extracted core} drift/ss_2v7_m40c met}
    same ${tag}_stretch {lindex [cells $values {drift_low_stretch (stretch)}] 9} met
    same ${tag}_settle {lrange [cells $values settle] 3 end} \
        {6 5 8.3 {8.3 at ss_2v7_m40c range_hi=0 tramp=1u sample 4} {extracted core} startup/ss_2v7_m40c_range_hi_0_tramp_1u_sample_4 met}
    same ${tag}_match_out0 {lrange [cells $values match_out0] 3 end} \
        {3.35 -2.84 3.35 {3.35 at tt_3v3_27c, 3sigma of 50 samples} {extracted core} mismatch/tt_3v3_27c_sample_1..50 met}
    same ${tag}_mismatch_mean {lrange [cells $values mismatch_mean] 3 end} \
        {2.02 1.98 2.06 {2.06 at tt_3v3_27c sample 2} {extracted core} mismatch/tt_3v3_27c_sample_2 met}
    same ${tag}_model_low {lrange [cells $values model_low] 3 end} \
        {{} {} {} {} {} {} {not measured (pending): not built yet: the model}}
}
# every cell simulated from its layout: the view names the drawn cells as extracted leaves
same layout_view {lrange [cells values_layout.csv main_low] 7 8} {{one extracted leaf} main/ff_3v6_125c}
same leaves_six {datasheet::leaves 6} {six extracted leaves}
same leaves_one {datasheet::leaves 1} {one extracted leaf}
same leaves_twelve {datasheet::leaves 12} {12 extracted leaves}
fails leaves_none {datasheet::leaves 0} "*no cell*has a layout*"
set model_row [dict create name model_low bench model]
same model_view_layout {datasheet::view $model_row layout {extracted core} {a b c d e f}} {model against the six extracted leaves}
same model_view_schematic {datasheet::view $model_row schematic {extracted core} {a}} {model against the extracted core}
same plain_view_schematic {datasheet::view [dict create name r bench main] schematic {extracted core} {a}} {extracted core}
same plain_view_configured {datasheet::view [dict create name r bench main] configured {six extracted leaves} {a b c d e f}} {six extracted leaves}
# the circuit of a run of kind models: no cell simulated from its schematic, one of six named,
# a drawn one named
set no_note [dict create checks [dict create spec [dict create notes {}]]]
set undrawn_note [dict create checks [dict create spec [dict create notes {{mirror: simulated from the SPICE netlist, with no layout extracted}}]]]
same core_view_all_drawn {datasheet::core_view $no_note {a b c d e f}} {six extracted leaves}
same core_view_undrawn {datasheet::core_view $undrawn_note {core}} {extracted core}
same core_view_drawn_named {datasheet::core_view $undrawn_note {core mirror}} schematic
same core_view_none_drawn {datasheet::core_view $no_note {}} schematic
fails unknown_netlist {datasheet::view [dict create name r bench main] gds {extracted core} {a}} "*row r*unknown netlist 'gds'*"

same verdict {lindex [datasheet::table $cases/report_ok.json $cases/values_ok.csv $cases/config.toml] 0} OPEN

# worst by margin to the nearer limit, either side
set row [dict create name r min 1.6 max 2.4]
same worst_high {datasheet::worst $row {{2.0 a} {2.3 b} {1.8 c}}} {2.3 b}
same worst_low {datasheet::worst $row {{2.0 a} {2.3 b} {1.65 c}}} {1.65 c}
same worst_first_of_equal {datasheet::worst $row {{2.2 a} {1.8 b}}} {2.2 a}

# ---- missing or garbled input ----------------------------------------------------------
fails missing_report {datasheet::table $cases/nosuch.json $cases/values_ok.csv $cases/config.toml} "*missing file*nosuch.json*"
fails garbled_report {datasheet::table $cases/report_garbled.json $cases/values_ok.csv $cases/config.toml} "*not a signoff report*"
fails missing_item {datasheet::table $cases/report_noitem.json $cases/values_ok.csv $cases/config.toml} "*row settle*no item*"
fails other_limit {datasheet::table $cases/report_low_limit.json $cases/values_ok.csv $cases/config.toml} "*main_low*at least 1.5*at least 1.6*"
fails missing_values {datasheet::table $cases/report_ok.json $cases/nosuch.csv $cases/config.toml} "*missing file*nosuch.csv*"
fails garbled_values {datasheet::table $cases/report_ok.json $cases/values_garbled.csv $cases/config.toml} "*line 3*1.8x26*not a number*"
fails unknown_row {datasheet::table $cases/report_ok.json $cases/values_unknown.csv $cases/config.toml} "*row nosuch*"
fails no_markers {datasheet::splice "# title\n\ntext\n" table} "*no pair of marker*"

# ---- the command: a document rewritten between its markers, or left alone ------------------
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] test_datasheet.[pid]]
file delete -force $scratch
file mkdir $scratch/run/spec
file copy $cases/report_ok.json $scratch/run/report.json
file copy $cases/values_ok.csv $scratch/run/spec/values.csv
set doc "# Datasheet\n\n$datasheet::begin_marker\nold table\n$datasheet::end_marker\n\nAfter.\n"
set f [open $scratch/doc.md w]; puts -nonewline $f $doc; close $f
set tcl [info nameofexecutable]
if {[catch {exec $tcl meas/datasheet.tcl $scratch/run/report.json $cases/config.toml $scratch/doc.md} out]} {
    miss command_writes "error: $out"
} else {
    set f [open $scratch/doc.md]; set text [read $f]; close $f
    if {[string first "| main_low |" $text] > 0 && [string first "old table" $text] < 0 && [string match "*\n\nAfter.\n" $text]} {
        pass command_writes
    } else {
        miss command_writes "document: $text"
    }
}
set f [open $scratch/doc.md w]; puts -nonewline $f $doc; close $f
if {![catch {exec $tcl meas/datasheet.tcl $scratch/nosuch/report.json $cases/config.toml $scratch/doc.md} out]} {
    miss command_missing_report "exit 0"
} else {
    set f [open $scratch/doc.md]; set text [read $f]; close $f
    if {[string match "*missing file*" $out] && $text eq $doc} { pass command_missing_report } else { miss command_missing_report "'$out'" }
}
file delete -force $scratch

} err]} {
    miss "the test script runs to its end" [lindex [split $err \n] 0]
}

puts "$passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
