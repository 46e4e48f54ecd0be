# ------------------------------------------------------------------
# common.tcl  drawing helpers shared by the layout scripts
# ------------------------------------------------------------------

drc off
snap internal
set kit $env(PDK_ROOT)/ihp-sg13g2

proc rect {type x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $type
}

proc port_label {name type x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $type
}

# one cell made by the kit's generator, kept as a definition only
proc unit_cell {device args} {
    box 0 0 0 0
    magic::gencell sg13g2::$device unit_probe {*}$args
    set def [instance list celldef unit_probe]
    delete
    return $def
}

# an instance with its own origin at (x, y)
proc place {def name x y {orient 0}} {
    box ${x}um ${y}um ${x}um ${y}um
    if {$orient == 0} {
        getcell $def child 0 0 parent ${x}um ${y}um
    } else {
        getcell $def $orient child 0 0 parent ${x}um ${y}um
    }
    identify $name
}

# ring of substrate ties, inner edges given; the diffusion is wider than
# its contacts because Magic puts the cuts at the contact area's edge
proc ptap_ring {x1 y1 x2 y2 {width 1.0}} {
    foreach {type inset} {psd 0 psc 0.3} {
        set a [expr {$x1 - $width + $inset}]
        set b [expr {$y1 - $width + $inset}]
        set c [expr {$x2 + $width - $inset}]
        set d [expr {$y2 + $width - $inset}]
        set e [expr {$x1 - $inset}]
        set f [expr {$y1 - $inset}]
        set g [expr {$x2 + $inset}]
        set h [expr {$y2 + $inset}]
        rect $type $a $b $c $f
        rect $type $a $h $c $d
        rect $type $a $f $e $h
        rect $type $g $f $c $h
    }
}

# ------------------------------------------------------------------
# buses and drops; each script sets bus_y (centre) and bus_on (metal3
# fed by metal2 from gate bars, or metal4 fed by metal3)
# ------------------------------------------------------------------

proc buses {x1 x2} {
    foreach net [array names ::bus_y] {
        set y $::bus_y($net)
        rect $::bus_on($net) $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    }
}

proc square {type x y half} {
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# from a metal2 point (x, y_from) to its bus
proc drop {x y_from net} {
    set y $::bus_y($net)
    set y1 [expr {min($y, $y_from)}]
    set y2 [expr {max($y, $y_from)}]
    if {$::bus_on($net) eq "m3"} {
        rect m2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
        square via2 $x $y 0.2
    } else {
        square via2 $x $y_from 0.2
        rect m3 [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2
        square via3 $x $y 0.2
    }
}

# a metal1 tab on the outer side of a guard ring (side -1 left, +1 right), lifted to its bus
proc ring_tie {x y side net} {
    set inner [expr {$x - $side * 0.6}]
    set outer [expr {$x + $side * 0.4}]
    rect m1 [expr {min($inner, $outer)}] [expr {$y - 0.3}] [expr {max($inner, $outer)}] [expr {$y + 0.3}]
    square via1 $x $y 0.2
    drop $x $y $net
}

# resistor segment ends: the Metal1 head of a segment at x on the row at y, above it (side 1) or
# below it (side -1); each script sets head_lo and head_hi for its segment length
proc res_head {y side} {
    set y1 [expr {$y + $side * $::head_lo}]
    set y2 [expr {$y + $side * $::head_hi}]
    return [list [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
}

proc res_link {y xa xb side} {
    lassign [res_head $y $side] y1 y2
    rect m1 [expr {$xa - 0.23}] $y1 [expr {$xb + 0.23}] $y2
}

proc res_stub {y x side yend} {
    lassign [res_head $y $side] y1 y2
    rect m1 [expr {$x - 0.23}] [expr {min($y1, $yend)}] [expr {$x + 0.23}] [expr {max($y2, $yend)}]
}

proc new_top {name} {
    cellname rename (UNNAMED) $name
    load $name
}

proc write_top {name} {
    load $name
    select top cell
    file mkdir build/magic
    gds write build/magic/$name.gds
}
