# ----------------------------------------------------------------------------
# gds.tcl  GDSII records: reading, and writing rectangles
# ----------------------------------------------------------------------------

namespace eval gds { namespace export record }

proc gds::real8 {hi lo} {
    if {$hi == 0 && $lo == 0} { return 0.0 }
    set sign [expr {($hi >> 31) & 1 ? -1.0 : 1.0}]
    set exponent [expr {(($hi >> 24) & 0x7f) - 64}]
    set mantissa [expr {(($hi & 0xffffff) * 4294967296.0 + $lo) / 72057594037927936.0}]
    return [expr {$sign * $mantissa * pow(16.0, $exponent)}]
}

# Returns dict: dbu_um, cells (name -> list of elements), top
proc gds::load {path} {
    if {![file readable $path]} { error "$path: cannot read" }
    set f [open $path rb]
    set data [read $f]
    close $f
    set size [string length $data]
    if {$size < 4} { error "$path: not a GDS file" }
    binary scan $data @0SuSu first kind
    if {$kind != 0x0002} { error "$path: not a GDS file (no HEADER record)" }

    set pos 0
    set cells {}
    set order {}
    set refs {}
    set dbu_um ""
    set cell ""
    set element {}
    set ended 0
    while {$pos < $size} {
        if {$pos + 4 > $size} { error "$path: truncated record at byte $pos" }
        binary scan $data @${pos}Sucucu length type dtype
        if {$length < 4 || $pos + $length > $size} { error "$path: garbled record at byte $pos" }
        set body [string range $data [expr {$pos + 4}] [expr {$pos + $length - 1}]]
        incr pos $length
        switch -- $type {
            3 {
                binary scan $body IuIuIuIu a b c d
                set dbu_um [expr {[real8 $c $d] * 1e6}]
            }
            5 { set cell "" }
            6 {
                set cell [string trimright $body "\0"]
                dict set cells $cell {}
                lappend order $cell
            }
            7 { set cell "" }
            8 - 9 - 10 - 11 - 45 { set element [dict create kind $type] }
            13 { binary scan $body Su l; dict set element layer $l }
            14 { binary scan $body Su d; dict set element datatype $d }
            46 { binary scan $body Su d; dict set element datatype $d }
            15 { binary scan $body I w; dict set element width $w }
            33 { binary scan $body Su p; dict set element pathtype $p }
            16 { binary scan $body I* xy; dict set element xy $xy }
            18 { dict set element sname [string trimright $body "\0"]; lappend refs [string trimright $body "\0"] }
            19 { binary scan $body SuSu c r; dict set element colrow [list $c $r] }
            26 { binary scan $body Su s; dict set element reflect [expr {($s & 0x8000) != 0}] }
            27 { binary scan $body IuIu a b; dict set element mag [real8 $a $b] }
            28 { binary scan $body IuIu a b; dict set element angle [real8 $a $b] }
            17 {
                if {$cell eq ""} { error "$path: element outside a cell" }
                if {[dict exists $element kind]} { dict lappend cells $cell $element }
                set element {}
            }
            4 { set ended 1; break }
        }
    }
    if {!$ended} { error "$path: no ENDLIB (truncated file)" }
    if {$dbu_um eq "" || $dbu_um <= 0} { error "$path: no UNITS record" }
    set tops [lmap c $order { if {$c in $refs} continue; set c }]
    if {[llength $tops] != 1} { error "$path: [llength $tops] top cells ([join $tops {, }]), want one" }
    set slab [expr {max(1, int(round(0.05 / $dbu_um)))}]
    return [dict create dbu_um $dbu_um cells $cells top [lindex $tops 0] slab $slab]
}

# ---- writing -------------------------------------------------------------------

proc gds::real8_bytes {v} {
    if {$v == 0} { return [binary format II 0 0] }
    set sign [expr {$v < 0 ? 1 : 0}]
    set v [expr {abs($v)}]
    set e [expr {int(floor(log($v) / log(16.0))) + 1}]
    set m [expr {wide(round($v / pow(16.0, $e) * 72057594037927936.0))}]
    if {$m >= 72057594037927936} { set m [expr {$m / 16}]; incr e }
    set hi [expr {($sign << 31) | (($e + 64) << 24) | ($m >> 32)}]
    set lo [expr {$m & 0xffffffff}]
    return [binary format II $hi $lo]
}

proc gds::record {type dtype {body ""}} {
    return [binary format Scc [expr {4 + [string length $body]}] $type $dtype]$body
}

proc gds::string_bytes {s} {
    if {[string length $s] % 2} { append s "\0" }
    return $s
}

# a BOUNDARY rectangle, corners in DBU
proc gds::boundary {layer datatype x1 y1 x2 y2} {
    set pts [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]
    return "[record 8 0][record 13 2 [binary format S $layer]][record 14 2 [binary format S $datatype]][record 16 3 [binary format I* $pts]][record 17 0]"
}

# The file's bytes with EXTRA (dict cell name -> bytes of elements) put before each named cell's
# ENDSTR; every other record is copied unchanged.
proc gds::insert {path extra} {
    set f [open $path rb]
    set data [::read $f]
    close $f
    set size [string length $data]
    set out ""
    set pos 0
    set cell ""
    set done {}
    while {$pos < $size} {
        if {$pos + 4 > $size} { error "$path: truncated record at byte $pos" }
        binary scan $data @${pos}Sucu length type
        if {$length < 4 || $pos + $length > $size} { error "$path: garbled record at byte $pos" }
        set rec [string range $data $pos [expr {$pos + $length - 1}]]
        if {$type == 6} { set cell [string trimright [string range $rec 4 end] "\0"] }
        if {$type == 7 && [dict exists $extra $cell]} {
            append out [dict get $extra $cell]
            lappend done $cell
        }
        append out $rec
        incr pos $length
    }
    foreach cell [dict keys $extra] {
        if {$cell ni $done} { error "$path: no cell $cell" }
    }
    return $out
}
