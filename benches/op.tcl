# ----------------------------------------------------------------------------
# op.tcl  operating point of every device meant to be saturated
# ----------------------------------------------------------------------------
#
#   tclsh benches/op.tcl      (a signoff command bench, from the project root)
#
# Extraction renumbers the drawn blocks' devices, so every list is read from the netlist that
# signoff hands over, by connectivity on the blocks' ports: dummies tie drain to source and drop out.

source [file join [file dirname [file normalize [info script]]] twopass.tcl]

# MOS instances of one subcircuit: list of {name drain gate source model}
proc mos_of {netlist cell} {
    set text [string map [list "\n+" " "] [read_text $netlist]]
    set inside 0
    set found 0
    set devices {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq [string tolower $cell]}]
            if {$inside} { set found 1 }
            continue
        }
        if {[lindex $words 0] eq ".ends"} { set inside 0; continue }
        if {!$inside || ![string match x* [lindex $words 0]]} { continue }
        set model [lindex $words 5]
        if {$model ni {sg13_hv_pmos sg13_hv_nmos}} { continue }
        lappend devices [list [lindex $words 0] [lindex $words 1] [lindex $words 2] [lindex $words 3] $model]
    }
    if {!$found} { fail "$netlist: no subcircuit $cell" }
    return $devices
}

# names of the devices of MODEL that carry current, optionally only those with their gate on GATE
proc pick {devices model {gate ""}} {
    set names {}
    foreach d $devices {
        lassign $d name drain g source m
        if {$m ne $model || $drain eq $source} { continue }
        if {$gate ne "" && $g ne $gate} { continue }
        lappend names $name
    }
    return $names
}

# start-up: the sources on PG and the comparator's VA side, and the diode load on VSS. Extraction
# may write a device's source first, so drain and source are taken either way round.
proc startup_lists {devices} {
    set pmos {}
    set nmos {}
    foreach d $devices {
        lassign $d name drain gate source model
        if {$drain eq $source} { continue }
        if {$model eq "sg13_hv_pmos" && $gate in {pg va}} { lappend pmos $name }
        if {$model eq "sg13_hv_nmos" && $gate in [list $drain $source] && "vss" in [list $drain $source]} {
            lappend nmos $name
        }
    }
    return [list $pmos $nmos]
}

# output mirror: every cascode on IREF or an output (the switches' gates are control pins), every
# bottom device under one, and the cascode bias MBC; MBT runs in triode by design
proc mirror_list {devices} {
    set outputs {iref iout0 iout1 iout2 iout3}
    set cascodes {}
    set bottoms {}
    set inner {}
    set bias {}
    foreach d $devices {
        lassign $d name drain gate source model
        if {$model ne "sg13_hv_nmos" || $drain eq $source} { continue }
        if {$gate ni {en enb rng rngb rst}} {
            if {$drain in $outputs} { lappend cascodes $name; lappend inner $source }
            if {$source in $outputs} { lappend cascodes $name; lappend inner $drain }
        }
        if {$gate eq "icas" && "icas" in [list $drain $source] && "vss" ni [list $drain $source]} {
            lappend bias $name
        }
    }
    foreach d $devices {
        lassign $d name drain gate source model
        if {$model ne "sg13_hv_nmos"} { continue }
        if {($source eq "vss" && $drain in $inner) || ($drain eq "vss" && $source in $inner)} {
            lappend bottoms $name
        }
    }
    return [concat $cascodes $bottoms $bias]
}

proc device_lists {netlist} {
    set core [mos_of $netlist iref_ptat_core]
    set ota [mos_of $netlist iref_ota]
    lassign [startup_lists [mos_of $netlist iref_startup]] startup_pmos startup_nmos
    set mirror_nmos [mirror_list [mos_of $netlist iref_out_mirror]]
    set lists [dict create \
        core_pmos [pick $core sg13_hv_pmos] core_nmos [pick $core sg13_hv_nmos] \
        ota_pmos [pick $ota sg13_hv_pmos] ota_nmos [pick $ota sg13_hv_nmos] \
        ota_m2 [pick $ota sg13_hv_pmos inn] \
        startup_pmos $startup_pmos startup_nmos $startup_nmos mirror_nmos $mirror_nmos]
    dict for {name values} $lists {
        if {[llength $values] == 0} { fail "$netlist: no device for $name" }
    }
    return $lists
}

proc op_main {} {
    set dir [env_path SIGNOFF_DIR]
    set netlist [env_path SIGNOFF_NETLIST]
    set header [env_path SIGNOFF_HEADER]
    set lists [device_lists $netlist]
    cd $dir
    write_spiceinit
    set sets {}
    dict for {name values} $lists { lappend sets "set $name = ( $values )" }
    write_text op.sp "* op
.include $header
.include $netlist
$::solver_options
.control
[join $sets \n]
.endc
.include [file join $::root benches/op_circuit.spi]
.end
"
    run_ngspice op.sp op.log
    set printed 0
    foreach line [split [read_text op.log] \n] {
        if {[regexp {^[a-z0-9_]+ = \S+$} $line]} { puts $line; incr printed }
        if {[string match "op: *" $line]} { puts $line }
    }
    if {!$printed} { puts "op: no figure" }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {op_main} msg]} {
        puts stderr "op: [lindex [split $msg \n] 0]"
        exit 1
    }
}
