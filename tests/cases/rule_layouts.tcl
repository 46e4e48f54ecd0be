# ----------------------------------------------------------------------------
# rule_layouts.tcl  GDS cases for meas/rules.tcl
# ----------------------------------------------------------------------------
#
#   tclsh tests/cases/rule_layouts.tcl DIR
#
# Types out small layouts, each just inside or just outside LU.b or a wide-metal space, into
# DIR/NAME.gds (1 nm database unit). Coordinates below are in um.

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] meas/gds.tcl]
namespace eval gdsw {
    namespace import ::gds::record
}

proc gdsw::real8 {v} { return [gds::real8_bytes $v] }
proc gdsw::str {s} { return [gds::string_bytes $s] }

proc gdsw::um {v} { return [expr {int(round($v * 1000.0))}] }

# a rectangle in um on layer/datatype
proc gdsw::rect {key x1 y1 x2 y2} {
    lassign [split $key /] l d
    return [gds::boundary $l $d [um $x1] [um $y1] [um $x2] [um $y2]]
}

# a reference to CELL at (x, y) um, rotated by angle, reflected about x first
proc gdsw::sref {cell x y {angle 0} {reflect 0}} {
    set body "[record 10 0][record 18 6 [str $cell]]"
    if {$angle != 0 || $reflect} {
        append body [record 26 1 [binary format S [expr {$reflect ? 0x8000 : 0}]]]
        if {$angle != 0} { append body [record 28 5 [real8 $angle]] }
    }
    append body "[record 16 3 [binary format II [um $x] [um $y]]][record 17 0]"
    return $body
}

proc gdsw::cell {name elements} {
    set stamp [binary format S12 {2026 1 1 0 0 0 2026 1 1 0 0 0}]
    return "[record 5 2 $stamp][record 6 6 [str $name]][join $elements {}][record 7 0]"
}

# cells: list of {name elements}, the top cell last
proc gdsw::library {path cells} {
    set stamp [binary format S12 {2026 1 1 0 0 0 2026 1 1 0 0 0}]
    set data "[record 0 2 [binary format S 600]][record 1 2 $stamp][record 2 6 [str cases]]"
    append data [record 3 5 "[real8 1e-3][real8 1e-9]"]
    foreach c $cells { append data [cell {*}$c] }
    append data [record 4 0]
    set f [open $path wb]
    puts -nonewline $f $data
    close $f
}

# ---- layers ------------------------------------------------------------------
set activ 1/0
set psd 14/0
set nwell 31/0
set m1 8/0
set m2 10/0
set m3 30/0
set tm2 134/0

proc tie {x1 y1 x2 y2} { return [list [gdsw::rect $::activ $x1 $y1 $x2 $y2] [gdsw::rect $::psd $x1 $y1 $x2 $y2]] }
proc nplus {x1 y1 x2 y2} { return [list [gdsw::rect $::activ $x1 $y1 $x2 $y2]] }

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh tests/cases/rule_layouts.tcl DIR"
    exit 2
}
set dir [lindex $argv 0]
file mkdir $dir
proc case {name cells} { gdsw::library [file join $::dir $name.gds] $cells }

# ---- LU.b: worst 19.9 um and 20.1 um ---------------------------------------------
case lub_inside  [list [list top [concat [nplus 0 0 2 2] [tie 19.9 0 20.9 2]]]]
case lub_outside [list [list top [concat [nplus 0 0 2 2] [tie 20.1 0 21.1 2]]]]

# two N+ areas, 13 um and 18.5 um from the tie, in both orders
case lub_two_ab [list [list top [concat [tie 0 0 1 1] [nplus 13 0 14 1] [nplus 19 0 19.5 1]]]]
case lub_two_ba [list [list top [concat [nplus 19 0 19.5 1] [nplus 13 0 14 1] [tie 0 0 1 1]]]]

# N+ 50 um away inside an NWell does not count; the other reaches 6 um
case lub_nwell [list [list top [concat [tie 0 0 1 1] [nplus 6 0 7 1] [nplus 50 0 51 1] \
    [list [gdsw::rect $nwell 49 -1 52 2]]]]]

# a tie in a subcell, rotated 90 degrees: 19.0 um (21.0 um if the rotation were lost)
case lub_rotated [list [list tiecell [tie 0 0 1 2]] \
    [list top [concat [nplus 9 0 10 1] [list [gdsw::sref tiecell 30 0 90]]]]]

# a tie in a subcell, reflected about x: 19.0 um (21.95 um if the reflection were lost)
case lub_reflected [list [list tiecell [tie 0 5 1 6]] \
    [list top [concat [nplus 1 -6 2 -5] [list [gdsw::sref tiecell 20 0 0 1]]]]]

# N+ and no tie at all; no N+ at all
case lub_notie [list [list top [nplus 0 0 1 1]]]
case lub_none  [list [list top [list [gdsw::rect $m1 0 0 1 1]]]]

# ---- wide metal ------------------------------------------------------------------
# Metal1, a 0.4 um line and a neighbour over 3 um: 0.21 um (short) and 0.23 um (enough)
case m1_short [list [list top [list [gdsw::rect $m1 0 0 0.4 3] [gdsw::rect $m1 0.61 0 0.8 3]]]]
case m1_ok    [list [list top [list [gdsw::rect $m1 0 0 0.4 3] [gdsw::rect $m1 0.63 0 0.8 3]]]]
# the same across y
case m1_short_y [list [list top [list [gdsw::rect $m1 0 0 3 0.4] [gdsw::rect $m1 0 0.61 3 0.8]]]]
# no wide line (0.29 um), and a run of 0.9 um: no rule applies
case m1_narrow [list [list top [list [gdsw::rect $m1 0 0 0.29 3] [gdsw::rect $m1 0.5 0 0.79 3]]]]
case m1_shortrun [list [list top [list [gdsw::rect $m1 0 0 0.4 0.9] [gdsw::rect $m1 0.61 0 0.8 0.9]]]]
# a wide line written as four abutting pieces of 0.75 um each
case m1_pieces [list [list top [list [gdsw::rect $m1 0 0 0.4 0.75] [gdsw::rect $m1 0 0.75 0.4 1.5] \
    [gdsw::rect $m1 0 1.5 0.4 2.25] [gdsw::rect $m1 0 2.25 0.4 3] [gdsw::rect $m1 0.61 0 0.8 3]]]]
# two short spaces, 0.21 and 0.20 um, in both orders
case m1_two_ab [list [list top [list [gdsw::rect $m1 0 0 0.4 3] [gdsw::rect $m1 0.61 0 0.8 3] \
    [gdsw::rect $m1 10 0 10.4 3] [gdsw::rect $m1 10.6 0 10.8 3]]]]
case m1_two_ba [list [list top [list [gdsw::rect $m1 10.6 0 10.8 3] [gdsw::rect $m1 10 0 10.4 3] \
    [gdsw::rect $m1 0.61 0 0.8 3] [gdsw::rect $m1 0 0 0.4 3]]]]

# Metal2, 0.4 um line: 0.23 um (short) and 0.25 um (enough)
case m2_short [list [list top [list [gdsw::rect $m2 0 0 0.4 3] [gdsw::rect $m2 0.63 0 0.8 3]]]]
case m2_ok    [list [list top [list [gdsw::rect $m2 0 0 0.4 3] [gdsw::rect $m2 0.65 0 0.8 3]]]]

# Metal3, 11 um line over 11 um: 0.5 um (short of 0.6) and 0.61 um
case m3_wide_short [list [list top [list [gdsw::rect $m3 0 0 11 11] [gdsw::rect $m3 11.5 0 12 11]]]]
case m3_wide_ok    [list [list top [list [gdsw::rect $m3 0 0 11 11] [gdsw::rect $m3 11.61 0 12 11]]]]

# TopMetal2, 6 um line: 4.9 um over 60 um (short), 5.1 um (enough), 4.9 um over 40 um (no rule)
case tm2_short [list [list top [list [gdsw::rect $tm2 0 0 6 60] [gdsw::rect $tm2 10.9 0 16 60]]]]
case tm2_ok    [list [list top [list [gdsw::rect $tm2 0 0 6 60] [gdsw::rect $tm2 11.1 0 16 60]]]]
case tm2_run40 [list [list top [list [gdsw::rect $tm2 0 0 6 40] [gdsw::rect $tm2 10.9 0 16 40]]]]

# ---- across buckets ------------------------------------------------------------
# rules.tcl sorts shapes into 5 um buckets counted from the origin. N+ at 3..4.6 um has its
# nearest tie at 5.2 um, one bucket over: 2.2 um (5.0 um, to the tie at -0.4 um, if that one
# were missed). N+ at -3..-2 um reaches 1.6 um. Both N+ areas in both orders.
case lub_bucket_ab [list [list top [concat [tie -1.4 0 -0.4 1] [nplus 3 0 4.6 1] [nplus -3 0 -2 1] \
    [tie 5.2 0 6.2 1]]]]
case lub_bucket_ba [list [list top [concat [tie 5.2 0 6.2 1] [nplus -3 0 -2 1] [nplus 3 0 4.6 1] \
    [tie -1.4 0 -0.4 1]]]]

# Metal1, a 0.4 um line at 4.5..4.9 um: 0.21 um to a neighbour in the next bucket, 0.42 um to
# one in its own, in both orders
case m1_bucket_ab [list [list top [list [gdsw::rect $m1 4.5 0 4.9 3] [gdsw::rect $m1 5.11 0 5.3 3] \
    [gdsw::rect $m1 4 0 4.08 3]]]]
case m1_bucket_ba [list [list top [list [gdsw::rect $m1 4 0 4.08 3] [gdsw::rect $m1 5.11 0 5.3 3] \
    [gdsw::rect $m1 4.5 0 4.9 3]]]]

# ---- bad input ---------------------------------------------------------------------
set f [open [file join $dir lub_inside.gds] rb]
set whole [read $f]
close $f
set f [open [file join $dir truncated.gds] wb]
puts -nonewline $f [string range $whole 0 end-20]
close $f
set f [open [file join $dir text.gds] w]
puts $f "not a layout"
close $f

# ---- slanted edges ---------------------------------------------------------------
# an N+ triangle (0,0) (2,0) (0,2) and a tie at (-21,-21)-(-20,-20): the farthest points are
# (2,0) and (0,2), hypot(22, 20) = 29.73 um; its bounding box would give hypot(22, 22) = 31.11 um
set pts [lmap v {0 0 2000 0 0 2000 0 0} { set v }]
set triangle "[gds::record 8 0][gds::record 13 2 [binary format S 1]][gds::record 14 2 [binary format S 0]][gds::record 16 3 [binary format I* $pts]][gds::record 17 0]"
case lub_triangle [list [list top [concat [list $triangle] [tie -21 -21 -20 -20]]]]
