# ----------------------------------------------------------------------------
# coupling.tcl  rail-level coupling into the mirror's filter and outputs
# ----------------------------------------------------------------------------
#
#   tclsh meas/coupling.tcl NETLIST NET ?NET ...?
#
# NET names every net that sits at a rail while high. Exits 1 when a budget is exceeded and 2 on a
# netlist that can't be read or lacks a named net.

namespace eval coupling {
    # filter nodes and their weights in NGF-equivalent fF at 1 MHz
    variable weights {NGF 1.0 ngm 0.12 NG 0.009}
    variable outputs {IOUT0 IOUT1 IOUT2 IOUT3}
    variable budget_ff 0.2

    variable scale
    array set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}

    # a SPICE number, with or without a scale suffix
    proc number {text} {
        variable scale
        set text [string tolower $text]
        if {[string is double -strict $text]} {
            set value $text
        } elseif {[regexp {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])[a-z]*$} $text -> mantissa suffix]} {
            set value [expr {$mantissa * $scale($suffix)}]
        } else {
            error "not a number: '$text'"
        }
        set value [expr {double($value)}]
        if {$value != $value || abs($value) > 1e300} { error "not a number: '$text'" }
        return $value
    }

    # the netlist's coupling capacitors, summed a pair, keyed by the two nets in lower case (sorted),
    # and every net that the netlist names
    proc read_netlist {path} {
        if {![file readable $path]} { error "$path: no netlist" }
        set handle [open $path r]
        set text [read $handle]
        close $handle

        # continuation lines
        regsub -all {\n\+} $text { } text
        set caps [dict create]
        set nets [dict create]
        set in_subckt 0
        set ended 0
        set line_number 0
        foreach line [split $text \n] {
            incr line_number
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "*"} { continue }
            set fields [regexp -all -inline {\S+} $line]
            set head [string tolower [lindex $fields 0]]
            if {$head eq ".subckt"} {
                if {[llength $fields] < 2} { error "$path:$line_number: .subckt without a name" }
                set in_subckt 1
                foreach net [lrange $fields 2 end] { dict set nets [string tolower $net] 1 }
                continue
            }
            if {$head eq ".ends"} { set ended 1; continue }
            if {[string index $head 0] eq "."} { continue }
            if {!$in_subckt} { error "$path:$line_number: element outside a .subckt" }
            set kind [string index $head 0]
            if {$kind eq "c"} {
                if {[llength $fields] != 4} { error "$path:$line_number: garbled capacitor '$line'" }
                lassign $fields name a b value
                if {[catch {number $value} farads]} { error "$path:$line_number: garbled capacitor '$line'" }
                set a [string tolower $a]
                set b [string tolower $b]
                dict set nets $a 1
                dict set nets $b 1
                if {$a eq $b} { continue }
                set key [lsort [list $a $b]]
                dict set caps $key [expr {[between $caps $a $b] + $farads}]
            } elseif {$kind eq "x" || $kind eq "m" || $kind eq "r" || $kind eq "d" || $kind eq "q"} {
                # nodes come before the first key=value or the model name; a net named like a model
                # is still a net, so every field but the first and any key=value is taken
                foreach field [lrange $fields 1 end] {
                    if {[string first = $field] >= 0} { continue }
                    dict set nets [string tolower $field] 1
                }
            }
        }
        if {!$in_subckt} { error "$path: no .subckt" }
        if {!$ended} { error "$path: no .ends, the netlist is cut short" }
        return [list $caps $nets]
    }

    proc between {caps a b} {
        set key [lsort [list [string tolower $a] [string tolower $b]]]
        if {[dict exists $caps $key]} { return [dict get $caps $key] }
        return 0.0
    }

    # lines to print and the verdict (0 within budget, 1 over)
    proc measure {caps nets rails} {
        variable weights
        variable outputs
        variable budget_ff
        foreach net [concat $rails [dict keys $weights] $outputs] {
            if {![dict exists $nets [string tolower $net]]} { error "no net $net in the netlist" }
        }
        set lines {}
        set over 0

        # weighted sum over the filter nodes
        set sum 0.0
        foreach rail $rails {
            foreach {node weight} $weights {
                set femto [expr {[between $caps $rail $node] * 1e15}]
                if {$femto == 0.0} { continue }
                set part [expr {$femto * $weight}]
                set sum [expr {$sum + $part}]
                lappend lines [format "coupling %s %s %.4f fF x %g = %.4f fF" $rail $node $femto $weight $part]
            }
        }
        lappend lines [format "weighted_ff = %.4f" $sum]
        if {$sum > $budget_ff} {
            set over 1
            lappend lines [format "over budget: weighted sum %.4f fF > %g fF" $sum $budget_ff]
        }

        # each output on its own
        set worst ""
        set worst_ff -1.0
        foreach output $outputs {
            set total 0.0
            foreach rail $rails {
                set femto [expr {[between $caps $rail $output] * 1e15}]
                if {$femto == 0.0} { continue }
                set total [expr {$total + $femto}]
                lappend lines [format "coupling %s %s %.4f fF" $rail $output $femto]
            }
            lappend lines [format "%s_ff = %.4f" [string tolower $output] $total]
            if {$total > $worst_ff} { set worst_ff $total; set worst $output }
            if {$total > $budget_ff} {
                set over 1
                lappend lines [format "over budget: %s %.4f fF > %g fF" $output $total $budget_ff]
            }
        }
        lappend lines [format "worst_output = %s %.4f" $worst $worst_ff]
        return [list $lines $over]
    }

    proc check_file {path rails} {
        lassign [read_netlist $path] caps nets
        return [measure $caps $nets $rails]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh meas/coupling.tcl NETLIST NET ?NET ...?"
        exit 2
    }
    set rails [lrange $argv 1 end]
    if {[catch {coupling::check_file [lindex $argv 0] $rails} result]} {
        puts stderr "coupling: $result"
        exit 2
    }
    lassign $result lines over
    puts [join $lines \n]
    exit $over
}
