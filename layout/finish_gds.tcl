# ----------------------------------------------------------------------------
# finish_gds.tcl  EXTBlock over Magic's rppd and rhigh, nSD over rhigh
# ----------------------------------------------------------------------------
#
#   tclsh layout/finish_gds.tcl RAW.gds FINAL.gds
#
# Magic writes rppd and rhigh without EXTBlock (111/0), and rhigh without nSD (7/0). In every cell
# that holds a resistor body (PolyRes, 128/0), each group of pSD and SalBlock shapes that touches a
# body, with gaps up to 0.31 um closed, gets one EXTBlock rectangle over its extent, as in the kit's
# rppd cell; in a cell of Magic's rhigh generator every pSD shape is also drawn as nSD, as in the
# kit's rhigh cell.

source [file join [file dirname [file dirname [file normalize [info script]]]] meas/gds.tcl]

set polyres  {128 0}
set psd      {14 0}
set salblock {28 0}
set extblock {111 0}
set nsd      {7 0}

proc bbox {xy} {
    set xs {}
    set ys {}
    foreach {x y} $xy { lappend xs $x; lappend ys $y }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

# boxes closer than GAP on every side
proc near {a b gap} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 <= $bx2 + $gap && $bx1 <= $ax2 + $gap && $ay1 <= $by2 + $gap && $by1 <= $ay2 + $gap}]
}

proc union {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [list [expr {min($ax1, $bx1)}] [expr {min($ay1, $by1)}] [expr {max($ax2, $bx2)}] [expr {max($ay2, $by2)}]]
}

proc shapes {elements key} {
    set out {}
    foreach e $elements {
        if {[dict get $e kind] != 8} { continue }
        if {[list [dict get $e layer] [dict get $e datatype]] ne $key} { continue }
        lappend out [bbox [dict get $e xy]]
    }
    return $out
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh layout/finish_gds.tcl RAW.gds FINAL.gds"
    exit 2
}
lassign $argv source target
if {[catch {
    set layout [gds::load $source]
    if {[string first [dict get $layout top] [file tail $target]] < 0} {
        error "the top cell [dict get $layout top] does not name $target"
    }
    set gap [expr {int(round(0.31 / [dict get $layout dbu_um]))}]
    set extra {}
    dict for {cell elements} [dict get $layout cells] {
        set bodies [shapes $elements $polyres]
        if {[llength $bodies] == 0} { continue }
        set implants [concat [shapes $elements $psd] [shapes $elements $salblock]]

        # groups of implant shapes, each grown from the shapes that touch a body
        set groups {}
        foreach s $implants {
            set touches 0
            foreach b $bodies { if {[near $s $b 0]} { set touches 1; break } }
            if {!$touches} { continue }
            set merged $s
            set changed 1
            while {$changed} {
                set changed 0
                set rest {}
                foreach g $groups {
                    if {[near $g $merged $gap]} { set merged [union $g $merged]; set changed 1 } else { lappend rest $g }
                }
                set groups $rest
            }
            lappend groups $merged
        }
        if {[llength $groups] == 0} { error "cell $cell: a resistor body without pSD or SalBlock" }
        set bytes ""
        foreach g $groups { append bytes [gds::boundary {*}$extblock {*}$g] }

        # rhigh also lacks nSD, drawn as its pSD in the kit's cell
        if {[string match rhigh* $cell]} {
            foreach s [shapes $elements $psd] { append bytes [gds::boundary {*}$nsd {*}$s] }
        }
        dict set extra $cell $bytes
    }
    set data [gds::insert $source $extra]
    set f [open $target wb]
    puts -nonewline $f $data
    close $f
} msg]} {
    puts stderr "finish_gds: $msg"
    exit 1
}
