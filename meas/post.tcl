# ----------------------------------------------------------------------------
# post.tcl  figures of one bench run
# ----------------------------------------------------------------------------
# The figures of one bench run, from the table and parameters that its deck wrote.
#
#   tclsh meas/post.tcl BENCH DIR
#
# Reads DIR/BENCH.txt (ngspice wrdata, set wr_singlescale and wr_vecnames) and DIR/BENCH.par
# (`key value` lines), prints each figure as `name = number` in the unit that its name says
# (_ua uA, _na nA, _v V, _mv mV, _pct %, _us us, _khz kHz, _deg deg, _db dB, _mohm MOhm).
# A bench whose outputs leave the voltage window, or whose core has not started, prints a line
# ending in ': no figure' in place of the figures of that state, and exits 0. Any bad or missing
# input prints one line on stderr, no figure at all, and exits 1. See meas/README.md.

source [file join [file dirname [file normalize [info script]]] iref_meas.tcl]
# every procedure but interp, which would clash with Tcl's own command of that name
namespace import iref_meas::read_table iref_meas::read_par iref_meas::read_par_rows \
    iref_meas::col iref_meas::avg_window iref_meas::window_points \
    iref_meas::span_pct iref_meas::comp_pct iref_meas::worst iref_meas::settle \
    iref_meas::settle_from iref_meas::excursion_pct \
    iref_meas::phase_margin iref_meas::in_window iref_meas::isnum iref_meas::min_max \
    iref_meas::recover iref_meas::last_fall iref_meas::first_rise

set out {}

proc fmt {v} {
    # + 0.0 turns -0.0 into 0.0
    return [format %.7g [expr {double($v) + 0.0}]]
}

proc figure {name value} {
    lappend ::out "$name = [fmt $value]"
}

proc note {text} {
    if {[string first " = " $text] >= 0} { error "internal: a note may not hold ' = ': $text" }
    lappend ::out $text
}

proc table_of {dir bench} {
    return [read_table [file join $dir $bench.txt]]
}

proc pars_of {dir bench} {
    set ::parfile [file join $dir $bench.par]
    return [read_par $::parfile]
}

proc par {pars key} {
    return [iref_meas::par $pars $key $::parfile]
}

# Columns name0..name3
proc cols4 {tab base where} {
    set l {}
    foreach k {0 1 2 3} { lappend l [col $tab $base$k $where] }
    return $l
}

proc mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Per-point mean of four columns
proc mean4 {cols} {
    set m {}
    foreach a [lindex $cols 0] b [lindex $cols 1] c [lindex $cols 2] d [lindex $cols 3] {
        lappend m [expr {($a + $b + $c + $d) / 4.0}]
    }
    return $m
}

# The point farthest outside [lo, hi] among {x y} pairs, or "" if all lie inside.
proc outlier {pts lo hi} {
    set best ""
    set dist 0.0
    foreach p $pts {
        lassign $p x y
        set d [expr {$y < $lo ? $lo - $y : ($y > $hi ? $y - $hi : 0.0)}]
        if {$d > $dist} { set dist $d; set best $p }
    }
    return $best
}

# Window check over a time window: every named output voltage, at the ends and every sample
# of [ta, tb], within [win_lo, win_hi]. Returns 1 when it holds, else prints why and returns 0.
proc window_ok_t {ts vcols names ta tb lo hi state} {
    set ok 1
    foreach ys $vcols name $names {
        set p [outlier [window_points $ts $ys $ta $tb] $lo $hi]
        if {$p ne ""} {
            lassign $p t v
            note "window: $name [fmt $v] V at time [fmt $t] s ($state) leaves win_lo..win_hi [fmt $lo]..[fmt $hi] V: no figure"
            set ok 0
        }
    }
    return $ok
}

# Started and main's band (design review R4), with their values in iref_meas.tcl. A core
# stalled in the resistor-only region sits at VA = VB = 0.5 V, inside any window on VA alone.

# kpts, spts: {x y} points of kick and sense
proc started_ok {kpts spts xname state} {
    set ok 1
    set p [outlier $kpts -Inf $iref_meas::kick_max]
    if {$p ne ""} {
        lassign $p x v
        note "not started: the start-up still kicks (kick [fmt $v] V at $xname [fmt $x], $state): no figure"
        set ok 0
    }
    set p [outlier $spts $iref_meas::sense_min Inf]
    if {$p ne ""} {
        lassign $p x v
        note "not started: va - v3 [fmt [expr {$v * 1e3}]] mV at $xname [fmt $x] ($state): no figure"
        set ok 0
    }
    return $ok
}

# the four-output mean, at each {x mean} point, within main's band for RANGE
proc band_ok {pts range xname state} {
    lassign [dict get $iref_meas::band $range] lo hi
    set p [outlier $pts $lo $hi]
    if {$p eq ""} { return 1 }
    lassign $p x v
    note "band: the four-output mean [fmt [expr {$v * 1e6}]] uA at $xname [fmt $x] ($state) lies outside main's $range band [fmt [expr {$lo * 1e6}]]..[fmt [expr {$hi * 1e6}]] uA: no figure"
    return 0
}

# the output mirror's filter bypass (design review N7), at each {x bp} point, at most bp_max
proc bypass_ok {pts bpmax xname state} {
    set p [outlier $pts -Inf $bpmax]
    if {$p eq ""} { return 1 }
    lassign $p x v
    note "bypass: bp [fmt $v] V at $xname [fmt $x] ($state) above bp_max [fmt $bpmax] V, the filter still bypassed while read: no figure"
    return 0
}

proc xy {xs ys} {
    set pts {}
    foreach x $xs y $ys { lappend pts [list $x $y] }
    return $pts
}

# The same over every point of a sweep.
proc window_ok_x {xname xs vcols names lo hi state} {
    set ok 1
    foreach ys $vcols name $names {
        set pts {}
        foreach x $xs y $ys { lappend pts [list $x $y] }
        set p [outlier $pts $lo $hi]
        if {$p ne ""} {
            lassign $p x v
            note "window: $name [fmt $v] V at $xname [fmt $x] ($state) leaves win_lo..win_hi [fmt $lo]..[fmt $hi] V: no figure"
            set ok 0
        }
    }
    return $ok
}

proc averages {ts cols ta tb} {
    set l {}
    foreach ys $cols { lappend l [avg_window $ts $ys $ta $tb] }
    return $l
}

proc names4 {base} { return [list ${base}0 ${base}1 ${base}2 ${base}3] }

# ---------------------------------------------------------------------------------------
# Benches

# One steady state of a transient run: the four output averages if the window and started
# checks hold (and main's band for RANGE, unless RANGE is ""), else "". Always returns the four
# vout averages as well.
proc steady_state {tab par where ta tb state range} {
    set ts [col $tab time $where]
    set iout [cols4 $tab iout $where]
    set vout [cols4 $tab vout $where]
    set lo [par $par win_lo]
    set hi [par $par win_hi]
    set iav [averages $ts $iout $ta $tb]
    set vav [averages $ts $vout $ta $tb]
    set ok [window_ok_t $ts $vout [names4 vout] $ta $tb $lo $hi "$state window"]
    set kpts [window_points $ts [col $tab kick $where] $ta $tb]
    set spts [window_points $ts [col $tab sense $where] $ta $tb]
    if {![started_ok $kpts $spts time "$state window"]} { set ok 0 }
    if {$range ne "" && ![band_ok [list [list $ta [mean $iav]]] $range time "$state window"]} { set ok 0 }
    return [list [expr {$ok ? $iav : ""}] $vav]
}

proc bench_main {dir} {
    set where [file join $dir main.txt]
    set tab [table_of $dir main]
    set par [pars_of $dir main]
    set ts [col $tab time $where]
    lassign [steady_state $tab $par $where [par $par t_low_a] [par $par t_low_b] low ""] ilow vlow
    lassign [steady_state $tab $par $where [par $par t_high_a] [par $par t_high_b] high ""] ihigh vhigh
    set ioff [averages $ts [cols4 $tab iout $where] [par $par t_off_a] [par $par t_off_b]]
    if {$ilow ne ""} { figure ilow_ua [expr {[mean $ilow] * 1e6}] }
    if {$ihigh ne ""} { figure ihigh_ua [expr {[mean $ihigh] * 1e6}] }
    figure ioff_na [expr {[tcl::mathop::+ {*}$ioff] * 1e9}]
    figure vout_low_min_v [tcl::mathfunc::min {*}$vlow]
    figure vout_low_max_v [tcl::mathfunc::max {*}$vlow]
    figure vout_high_min_v [tcl::mathfunc::min {*}$vhigh]
    figure vout_high_max_v [tcl::mathfunc::max {*}$vhigh]
}

proc bench_ratio {dir} {
    set where [file join $dir ratio.txt]
    set tab [table_of $dir ratio]
    set par [pars_of $dir ratio]
    set ilow [lindex [steady_state $tab $par $where [par $par t_low_a] [par $par t_low_b] low low] 0]
    set ihigh [lindex [steady_state $tab $par $where [par $par t_high_a] [par $par t_high_b] high high] 0]
    if {$ilow eq "" || $ihigh eq ""} { return }
    set sl [tcl::mathop::+ {*}$ilow]
    if {$sl == 0} { error "the low-range sum is 0" }
    figure ratio [expr {[tcl::mathop::+ {*}$ihigh] / $sl}]
}

proc bench_quiescent {dir} {
    set where [file join $dir quiescent.txt]
    set tab [table_of $dir quiescent]
    set par [pars_of $dir quiescent]
    set ts [col $tab time $where]
    set irail [col $tab irail $where]
    set ta [par $par t_a]
    set tb [par $par t_b]
    lassign [steady_state $tab $par $where $ta $tb quiescent high] iav vav
    set iq [avg_window $ts $irail $ta $tb]
    if {$iav ne ""} { figure iq_ua [expr {$iq * 1e6}] }
    figure vout_min_v [tcl::mathfunc::min {*}$vav]
    figure vout_max_v [tcl::mathfunc::max {*}$vav]
}

proc bench_mismatch {dir} {
    set where [file join $dir mismatch.txt]
    set tab [table_of $dir mismatch]
    set par [pars_of $dir mismatch]
    set iav [lindex [steady_state $tab $par $where [par $par t_a] [par $par t_b] sample low] 0]
    set ihigh [lindex [steady_state $tab $par $where [par $par t_high_a] [par $par t_high_b] "high sample" high] 0]
    if {$iav eq ""} { return }
    set m [mean $iav]
    if {$m == 0} { error "the mean output current is 0" }
    foreach k {0 1 2 3} i $iav {
        figure dev${k}_pct [expr {100.0 * ($i - $m) / $m}]
    }
    figure mean_ua [expr {$m * 1e6}]

    # each output's own range ratio, and that of the four outputs' sums, against the unit count
    if {$ihigh eq ""} { return }
    foreach k {0 1 2 3} i $iav h $ihigh {
        if {$i == 0} { error "iout$k is 0 over the low window" }
        figure ratio${k}_dev_pct [expr {100.0 * ($h / $i / 5.0 - 1.0)}]
    }
    set rsum [expr {[tcl::mathop::+ {*}$ihigh] / [tcl::mathop::+ {*}$iav]}]
    figure ratio_sum [expr {$rsum}]
    figure ratio_sum_dev_pct [expr {100.0 * ($rsum / 5.0 - 1.0)}]
}

# A named column, or else the sweep scale that ngspice's DC analysis writes under its own name
# (temp-sweep for `dc temp`, v-sweep for a voltage source).
proc col_or_scale {tab name scale where} {
    if {[catch {col $tab $name $where} values]} {
        if {![dict exists $tab $scale]} { error $values }
        set values [dict get $tab $scale]
    }
    return $values
}

proc bench_drift {dir} {
    set where [file join $dir drift.txt]
    set tab [table_of $dir drift]
    set par [pars_of $dir drift]
    # `temp`, or the scale that `dc temp ...` writes
    set temp [col_or_scale $tab temp temp-sweep $where]
    set tref [par $par tref]
    set lo [par $par win_lo]
    set hi [par $par win_hi]
    set bpmax [par $par bp_max]
    foreach r {low high} i {il ih} v {vl vh} k {kick_l kick_h} n {sense_l sense_h} b {bp_l bp_h} {
        set curve [mean4 [cols4 $tab $i $where]]
        set ok [window_ok_x temp $temp [cols4 $tab $v $where] [names4 $v] $lo $hi "$r range"]
        if {![started_ok [xy $temp [col $tab $k $where]] [xy $temp [col $tab $n $where]] temp "$r range"]} { set ok 0 }
        if {![bypass_ok [xy $temp [col $tab $b $where]] $bpmax temp "$r range"]} { set ok 0 }
        if {![band_ok [xy $temp $curve] $r temp "$r range"]} { set ok 0 }
        set span [span_pct $temp $curve $tref]
        set iref [iref_meas::interp $temp $curve $tref]
        if {$ok} {
            set f($r) [list $span $iref]
        }
    }
    foreach r {low high} {
        if {[info exists f($r)]} { figure drift_${r}_pct [lindex $f($r) 0] }
    }
    foreach r {low high} {
        if {[info exists f($r)]} { figure i${r}_ref_ua [expr {[lindex $f($r) 1] * 1e6}] }
    }
}

proc bench_line {dir} {
    set where [file join $dir line.txt]
    set tab [table_of $dir line]
    set par [pars_of $dir line]
    # `vdd`, or the scale that `dc VSOURCE ...` writes
    set vdd [col_or_scale $tab vdd v-sweep $where]
    set vref [par $par vref]
    set lo [par $par win_lo]
    set hi [par $par win_hi]
    lassign [min_max $vdd] smin smax
    foreach r {low high} i {il ih} v {vl vh} k {kick_l kick_h} n {sense_l sense_h} d {dv_l dv_h} {
        set curve [mean4 [cols4 $tab $i $where]]
        set ok [window_ok_x vdd $vdd [cols4 $tab $v $where] [names4 $v] $lo $hi "$r range"]
        if {![started_ok [xy $vdd [col $tab $k $where]] [xy $vdd [col $tab $n $where]] vdd "$r range"]} { set ok 0 }
        if {![band_ok [xy $vdd $curve] $r vdd "$r range"]} { set ok 0 }
        set dv [col $tab $d $where]
        set span [span_pct $vdd $curve $vref]
        set f($r) {}
        if {!$ok} { continue }
        lappend f($r) line_${r}_pct $span
        foreach at {2.7 3.6} tag {2v7 3v6} {
            if {[catch {iref_meas::interp $vdd $dv $at} x]} {
                if {![string match "interp: * lies outside the data*" $x]} { error $x }
                note "dvab_${r}_${tag}_mv: the sweep covers [fmt $smin]..[fmt $smax] V, not $at V: left out"
            } else {
                lappend f($r) dvab_${r}_${tag}_mv [expr {$x * 1e3}]
            }
        }
    }
    foreach r {low high} {
        foreach {name value} $f($r) { figure $name $value }
    }
}

proc bench_compliance {dir} {
    set par [pars_of $dir compliance]
    set vref [par $par vref]
    set vlo [par $par vlo]
    set vhi [par $par vhi]
    foreach r {low high} {
        set nums {}
        foreach p [glob -nocomplain -directory $dir -tails compliance_${r}_*.txt] {
            if {[regexp "^compliance_${r}_(\[1-9\]\[0-9\]*)\\.txt\$" $p -> n]} { lappend nums $n }
        }
        set nums [lsort -integer $nums]
        if {![llength $nums]} { error "no table [file join $dir compliance_${r}_1.txt]" }
        if {[lindex $nums end] != [llength $nums]} {
            error "the $r tables are numbered [join $nums {, }], not 1 to [llength $nums]"
        }
        set comps {}
        set allok 1
        set f($r) {}
        foreach n $nums {
            set where [file join $dir compliance_${r}_$n.txt]
            set tab [read_table $where]
            set vs [col $tab vout $where]
            set is [col $tab iout $where]
            lappend comps [comp_pct $vs $is $vref $vlo $vhi]
            set di [expr {[iref_meas::interp $vs $is $vhi] - [iref_meas::interp $vs $is $vlo]}]
            if {$di == 0} { error "$where has the same current at vlo and vhi" }
            set rout [expr {($vhi - $vlo) / $di / 1e6}]
            set ok [started_ok [xy $vs [col $tab kick $where]] [xy $vs [col $tab sense $where]] vout "$r range, table $n"]
            # one output of four moves; the others hold their own current
            if {![band_ok [xy $vs $is] $r vout "$r range, table $n"]} { set ok 0 }
            if {$ok} {
                lappend f($r) rout_${r}_${n}_mohm $rout
            } else {
                set allok 0
            }
        }
        if {$allok} { set f($r) [linsert $f($r) 0 comp_${r}_pct [worst $comps]] }
    }
    foreach r {low high} {
        foreach {name value} $f($r) { figure $name $value }
    }
}

proc bench_startup {dir} {
    set where [file join $dir startup.txt]
    set tab [table_of $dir startup]
    set par [pars_of $dir startup]
    set ts [col $tab time $where]
    set rail [col $tab vrail $where]
    set vdd [par $par vdd]
    set band [par $par band_pct]
    set ta [par $par tf_a]
    set tb [par $par tf_b]
    set fmin [par $par final_min]
    set fmax [par $par final_max]
    set times {}
    set finals {}
    foreach ys [cols4 $tab iout $where] name [names4 iout] {
        set yf [avg_window $ts $ys $ta $tb]
        lappend finals $yf
        if {$yf < $fmin || $yf > $fmax} {
            error "$name final value [fmt $yf] A lies outside main's band [fmt $fmin]..[fmt $fmax] A"
        }
        if {[catch {settle $ts $rail $ys $vdd $band $ta $tb} t]} { error "$name: $t" }
        lappend times $t
    }
    figure settle_us [expr {[worst $times] * 1e6}]
    figure final_ua [expr {[mean $finals] * 1e6}]

    # late step: from step_after past each output's first entry into the band to the end of the
    # run, where the filter bypass is released
    set after [par $par step_after]
    set steps {}
    foreach ys [cols4 $tab iout $where] yf $finals name [names4 iout] {
        set tin ""
        foreach t $ts y $ys {
            if {abs($y - $yf) <= abs($yf) * $band / 100.0} { set tin $t; break }
        }
        if {$tin eq ""} { error "$name never enters the band" }
        set t1 [expr {$tin + $after}]
        if {$t1 >= $tb} { error "$name enters the band [fmt $tin] s, too late for a step window before [fmt $tb] s" }
        set dev 0.0
        foreach p [window_points $ts $ys $t1 $tb] {
            set dev [expr {max($dev, abs([lindex $p 1] - $yf) / abs($yf))}]
        }
        lappend steps $dev
    }
    figure late_step_pct [expr {100.0 * [worst $steps]}]
}

proc bench_stb {dir} {
    set where [file join $dir stb.txt]
    set tab [table_of $dir stb]
    set r [phase_margin [col $tab frequency $where] [col $tab T.re $where] [col $tab T.im $where]]
    figure pm_deg [dict get $r pm_deg]
    if {[dict get $r gm_db] eq "none"} {
        note "gain margin: phase never reaches -180 deg"
    } else {
        figure gm_db [dict get $r gm_db]
    }
    figure ugf_khz [expr {[dict get $r ugf_hz] / 1e3}]
}

proc bench_psr {dir} {
    set par [pars_of $dir psr]
    set vdd [par $par vdd]
    set fpsr [par $par fpsr]
    if {$vdd <= 0 || $fpsr <= 0} { error "vdd and fpsr must be positive" }
    foreach r {low high} {
        set idc [par $par idc_$r]
        if {$idc == 0} { error "idc_$r is 0" }
        set where [file join $dir psr_$r.txt]
        set tab [read_table $where]
        set lf {}
        set mag {}
        foreach f [col $tab frequency $where] re [col $tab iout.re $where] im [col $tab iout.im $where] {
            if {$f <= 0} { error "frequency $f in $where is not positive" }
            lappend lf [expr {log10($f)}]
            lappend mag [expr {hypot($re, $im)}]
        }
        set m [iref_meas::interp $lf $mag [expr {log10($fpsr)}]]
        if {$m <= 0} { error "|iout| at $fpsr Hz is 0 in $where" }
        set v($r) [expr {20.0 * log10((1.0 / $vdd) / ($m / abs($idc)))}]
        set mmax -1.0
        foreach x $lf y $mag {
            if {$y > $mmax} { set mmax $y; set fw [expr {pow(10.0, $x)}] }
        }
        if {$mmax <= 0} { error "|iout| is 0 over the whole sweep in $where" }
        set w($r) [expr {20.0 * log10((1.0 / $vdd) / ($mmax / abs($idc)))}]
        set wf($r) $fw
    }
    figure psr_low_db $v(low)
    figure psr_high_db $v(high)
    foreach r {low high} {
        figure psr_${r}_worst_db $w($r)
        figure psr_${r}_worst_khz [expr {$wf($r) / 1e3}]
    }
}

proc bench_sequence {dir} {
    set where [file join $dir sequence.txt]
    set pwhere [file join $dir sequence.par]
    set tab [table_of $dir sequence]
    set rows [read_par_rows $pwhere]
    set ts [col $tab time $where]
    set iout [cols4 $tab iout $where]
    set sum {}
    foreach a [lindex $iout 0] b [lindex $iout 1] c [lindex $iout 2] d [lindex $iout 3] {
        lappend sum [expr {$a + $b + $c + $d}]
    }
    set seen {}
    set figs {}
    set any 0
    foreach row $rows {
        set kind [lindex $row 0]
        if {$kind ni {off on}} {
            # other `key value` lines (such as win_lo) are allowed and unused here
            if {[llength $row] != 2 || ![isnum [lindex $row 1]]} {
                error "$pwhere: line '$row' is neither 'off NAME ta tb', 'on NAME ta tb lo hi' nor 'key value'"
            }
            continue
        }
        set want [expr {$kind eq "off" ? 4 : 6}]
        if {[llength $row] != $want} { error "$pwhere: '$row' has [llength $row] fields, $want needed" }
        set name [lindex $row 1]
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} { error "$pwhere: '$name' is not a plain name" }
        if {$name in $seen} { error "$pwhere: $name given twice" }
        lappend seen $name
        foreach v [lrange $row 2 end] {
            if {![isnum $v]} { error "$pwhere: '$v' in '$row' is not a number" }
        }
        set any 1
        lassign [lrange $row 2 end] ta tb lo hi
        if {$kind eq "off"} {
            set big 0.0
            foreach p [window_points $ts $sum $ta $tb] {
                set big [expr {max($big, abs([lindex $p 1]))}]
            }
            lappend figs [list ${name}_na [expr {$big * 1e9}]]
        } else {
            if {$lo > $hi} { error "$pwhere: $name lo $lo above hi $hi" }
            set av [averages $ts $iout $ta $tb]
            lappend figs [list ${name}_ok [in_window $av $lo $hi]]
            lappend figs [list ${name}_ua [expr {[mean $av] * 1e6}]]
        }
    }
    if {!$any} { error "$pwhere: no off or on line" }
    foreach p $figs { figure {*}$p }
}

# A par file of `key value` lines and lines `TAG ...` of as many fields as FORM names; returns
# the keys as a dict and the tagged lines, at least one of them.
proc tagged_par {pwhere tag form} {
    set pars [dict create]
    set rows {}
    foreach row [read_par_rows $pwhere] {
        if {[lindex $row 0] eq $tag} {
            if {[llength $row] != [llength $form]} { error "$pwhere: '$row' is not '$form'" }
            lappend rows $row
        } elseif {[llength $row] == 2 && [isnum [lindex $row 1]]} {
            dict set pars {*}$row
        } else {
            error "$pwhere: line '$row' is neither '$form' nor 'key value'"
        }
    }
    if {![llength $rows]} { error "$pwhere: no $tag line" }
    set ::parfile $pwhere
    return [list $pars $rows]
}

proc bench_raildip {dir {bench raildip}} {
    set where [file join $dir $bench.txt]
    set pwhere [file join $dir $bench.par]
    set tab [table_of $dir $bench]
    lassign [tagged_par $pwhere dip "dip NAME ta tc"] pars rows
    set dips {}
    foreach row $rows {
        lassign $row -> name ta tc
        if {![regexp {^[a-z][a-z0-9_]*$} $name]} { error "$pwhere: '$name' is not a plain name" }
        if {![isnum $ta] || ![isnum $tc]} { error "$pwhere: '$row' holds a field that is not a number" }
        if {[dict exists $dips $name]} { error "$pwhere: dip $name given twice" }
        dict set dips $name [list $ta $tc]
    }
    set vdd [par $pars vdd]
    set band [par $pars band_pct]
    set tw [par $pars ref_window]
    set fmin [par $pars final_min]
    set fmax [par $pars final_max]
    set ts [col $tab time $where]
    set rail [col $tab vrail $where]
    set iout [cols4 $tab iout $where]
    set figs {}
    dict for {name span} $dips {
        lassign $span ta tc
        set backs {}
        set ratios {}
        set peaks {}
        foreach ys $iout k {0 1 2 3} {
            if {[catch {recover $ts $rail $ys $vdd $band $tw $ta $tc} r]} { error "$name iout$k: $r" }
            set ref [dict get $r ref]
            if {$ref < $fmin || $ref > $fmax} {
                error "$name iout$k: [fmt $ref] A before the dip lies outside main's band [fmt $fmin]..[fmt $fmax] A"
            }
            lappend backs [dict get $r back_s]
            lappend peaks [dict get $r peak]
            lappend ratios [expr {[dict get $r peak] / $ref}]
        }
        foreach b $backs k {0 1 2 3} { lappend figs ${name}_back${k}_us [expr {$b * 1e6}] }
        foreach p $peaks k {0 1 2 3} { lappend figs ${name}_peak${k}_ua [expr {$p * 1e6}] }
        lappend figs ${name}_back_us [expr {[worst $backs] * 1e6}]
        lappend figs ${name}_peak_ratio [worst $ratios]
    }
    foreach {k v} $figs { figure $k $v }
}

proc bench_brownout {dir} { bench_raildip $dir brownout }

proc bench_railloss {dir} { bench_raildip $dir railloss }

proc bench_loopopen {dir} {
    set where [file join $dir loopopen.txt]
    set tab [table_of $dir loopopen]
    set par [pars_of $dir loopopen]
    set vdd [par $par vdd]
    set off [expr {[par $par offset3s_mv] * 1e-3}]
    set tsweep [par $par t_sweep]
    if {$off <= 0} { error "offset3s_mv is not positive" }
    set ts [col $tab time $where]
    set core [mean4 [cols4 $tab iout $where]]
    set va [col $tab va $where]
    set dv {}
    foreach a $va b [col $tab vb $where] { lappend dv [expr {$a - $b}] }
    set dv3 {}
    foreach a $va c [col $tab v3 $where] { lappend dv3 [expr {$a - $c}] }
    set koff [col $tab koff $where]

    # the loop's balance (VA = VB) and its lowest point with the offset
    set tnom [last_fall $ts $dv 0.0 $tsweep]
    set inom [iref_meas::interp $ts $core $tnom]
    if {$inom <= 0} { error "the current at VA = VB is [fmt $inom] A, not positive" }
    set tlow [last_fall $ts $dv $off $tsweep]
    set ilow [iref_meas::interp $ts $core $tlow]
    # a crossing of 0 before the fall through the offset is the resistor-only region's noise
    if {$tlow >= $tnom} {
        error "va - vb does not fall through 0 after it falls through the offset: the sweep does not reach the loop's balance"
    }

    # release: the latch turns the kick off
    set trel [first_rise $ts $koff [expr {$vdd / 2.0}]]
    if {$trel < $tsweep} {
        error "the kick turns off at [fmt $trel] s, before the sweep starts at [fmt $tsweep] s"
    }
    set irel [iref_meas::interp $ts $core $trel]
    set dvrel [iref_meas::interp $ts $dv $trel]

    set relpct [expr {100.0 * $irel / $inom}]
    set lowpct [expr {100.0 * $ilow / $inom}]
    figure release_pct $relpct
    figure oplow_pct $lowpct
    figure release_room_pct [expr {$lowpct - $relpct}]
    figure dvab_release_mv [expr {$dvrel * 1e3}]
    figure vav3_release_mv [expr {[iref_meas::interp $ts $dv3 $trel] * 1e3}]
    figure offset3s_mv [expr {$off * 1e3}]
    figure margin_ratio [expr {$dvrel / $off}]
    figure inom_ua [expr {$inom * 1e6}]
}

proc bench_rangechange {dir} {
    set where [file join $dir rangechange.txt]
    set tab [table_of $dir rangechange]
    set par [pars_of $dir rangechange]
    set ts [col $tab time $where]
    set iout [cols4 $tab iout $where]
    set vout [cols4 $tab vout $where]
    set band [par $par band_pct]
    set lo [par $par win_lo]
    set hi [par $par win_hi]

    # steady states: before the rise, after it, after the fall
    set ok 1
    foreach state {low high end} range {low high low} {
        set ta [par $par ${state}_a]
        set tb [par $par ${state}_b]
        set av($state) [averages $ts $iout $ta $tb]
        set imin [par $par ${range}_min]
        set imax [par $par ${range}_max]
        foreach i $av($state) name [names4 iout] {
            if {$i < $imin || $i > $imax} {
                error "$name [fmt $i] A over the $state window lies outside main's band [fmt $imin]..[fmt $imax] A"
            }
        }
        if {![window_ok_t $ts $vout [names4 vout] $ta $tb $lo $hi "$state window"]} { set ok 0 }
    }
    if {!$ok} { return }

    # each edge: excursion until the next steady window, settling to 1% of the new value
    foreach dir {up down} edge {t_up t_down} from {low high} to {high end} {
        set t0 [par $par $edge]
        set ta [par $par ${to}_a]
        set tb [par $par ${to}_b]
        if {$t0 >= $ta} { error "$edge [fmt $t0] s is not before ${to}_a [fmt $ta] s" }
        set exc {}
        set settles {}
        foreach ys $iout a $av($from) b $av($to) name [names4 iout] {
            lappend exc [excursion_pct $ts $ys $t0 $ta [expr {min($a, $b)}] [expr {max($a, $b)}]]
            if {[catch {settle_from $ts $ys $t0 $b $band $tb} t]} { error "$name, $dir edge: $t" }
            lappend settles $t
        }
        figure rc_${dir}_exc_pct [worst $exc]
        figure rc_${dir}_settle_us [expr {[worst $settles] * 1e6}]
    }
}

proc bench_enpulse {dir} {
    set where [file join $dir enpulse.txt]
    set tab [table_of $dir enpulse]
    set par [pars_of $dir enpulse]
    set ts [col $tab time $where]
    set iout [cols4 $tab iout $where]
    set vout [cols4 $tab vout $where]
    set ta [par $par pre_a]
    set tb [par $par pre_b]
    set t0 [par $par t_rise]
    set tend [par $par t_end]
    set band [par $par band_pct]
    set imin [par $par i_min]
    set imax [par $par i_max]
    if {$tb > $t0} { error "pre_b [fmt $tb] s lies after t_rise [fmt $t0] s" }
    set pre [averages $ts $iout $ta $tb]
    foreach i $pre name [names4 iout] {
        if {$i < $imin || $i > $imax} {
            error "$name [fmt $i] A before the pulse lies outside main's band [fmt $imin]..[fmt $imax] A"
        }
    }
    if {![window_ok_t $ts $vout [names4 vout] $ta $tb [par $par win_lo] [par $par win_hi] "before the pulse"]} {
        return
    }
    set times {}
    foreach ys $iout i $pre name [names4 iout] {
        if {[catch {settle_from $ts $ys $t0 $i $band $tend} t]} { error "$name: $t" }
        lappend times $t
    }
    figure en_settle_us [expr {[worst $times] * 1e6}]
    figure en_pre_ua [expr {[mean $pre] * 1e6}]

    # overshoot after the return, against each output's value before the pulse
    set over {}
    foreach ys $iout i $pre {
        set top [lindex [min_max [lmap p [window_points $ts $ys $t0 $tend] {lindex $p 1}]] 1]
        lappend over [expr {max(0.0, 100.0 * ($top - $i) / $i)}]
    }
    figure en_over_pct [worst $over]
}

proc bench_rangepulse {dir} {
    set where [file join $dir rangepulse.txt]
    set pwhere [file join $dir rangepulse.par]
    set tab [table_of $dir rangepulse]
    lassign [tagged_par $pwhere pulse "pulse LEAD TRAIL NEXT"] pars rows
    set pulses {}
    foreach row $rows {
        lassign $row -> lead trail next
        if {![isnum $lead] || ![isnum $trail] || ![isnum $next]} {
            error "$pwhere: '$row' holds a field that is not a number"
        }
        if {!($lead < $trail && $trail < $next)} { error "$pwhere: '$row' is not in time order" }
        lappend pulses [list $lead $trail $next]
    }
    set ts [col $tab time $where]
    set iout [cols4 $tab iout $where]
    set vout [cols4 $tab vout $where]
    set band [par $pars band_pct]
    set lo [par $pars win_lo]
    set hi [par $pars win_hi]
    set tw [par $pars pre_window]
    set base [expr {[par $pars base_high] > 0.5 ? "high" : "low"}]
    set other [expr {$base eq "high" ? "low" : "high"}]

    # the other range settled, and the base range before each pulse, each within main's band
    set states [list $other [par $pars other_a] [par $pars other_b]]
    foreach p $pulses {
        set t0 [lindex $p 0]
        lappend states $base [expr {$t0 - $tw}] $t0
    }
    set ok 1
    set avs {}
    foreach {range ta tb} $states {
        set av [averages $ts $iout $ta $tb]
        foreach i $av name [names4 iout] {
            if {$i < [par $pars ${range}_min] || $i > [par $pars ${range}_max]} {
                error "$name [fmt $i] A over [fmt $ta]..[fmt $tb] s lies outside main's $range band"
            }
        }
        if {![window_ok_t $ts $vout [names4 vout] $ta $tb $lo $hi "$range window at [fmt $ta] s"]} { set ok 0 }
        lappend avs $av
    }
    if {!$ok} { return }

    # each pulse: excursion from its lead to the next event, settling from its trail
    set oav [lindex $avs 0]
    set exc {}
    set settles {}
    foreach p $pulses bav [lrange $avs 1 end] {
        lassign $p lead trail next
        foreach ys $iout a $bav b $oav name [names4 iout] {
            lappend exc [excursion_pct $ts $ys $lead $next [expr {min($a, $b)}] [expr {max($a, $b)}]]
            if {[catch {settle_from $ts $ys $trail $a $band $next} t]} {
                error "$name, pulse at [fmt $lead] s: $t"
            }
            lappend settles $t
        }
    }
    figure rp_exc_pct [worst $exc]
    figure rp_settle_us [expr {[worst $settles] * 1e6}]
}

# ---------------------------------------------------------------------------------------

set benches {main ratio quiescent mismatch drift line compliance startup stb psr sequence raildip brownout railloss loopopen rangechange rangepulse enpulse}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh meas/post.tcl BENCH DIR (BENCH one of: [join $benches {, }])"
    exit 2
}
lassign $argv bench dir
if {$bench ni $benches} {
    puts stderr "post.tcl: unknown bench '$bench' (one of: [join $benches {, }])"
    exit 2
}
if {[catch {bench_$bench $dir} msg]} {
    set msg [lindex [split $msg \n] 0]
    puts stderr "post.tcl $bench: $msg"
    exit 1
}
foreach line $out { puts $line }
exit 0
