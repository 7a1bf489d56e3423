# Figures derived from a bench's raw RESULT rows, in Tcl, in the one results format: a bench prints what it measures
# (peaks, charges, delays, peaking times) and the spec figures are computed here, run by run.
# ::derive::<bench> takes a list of {quantity value unit run} and returns the rows to add.
package require math::statistics

namespace eval ::derive {}
# Further benches' derivations live beside this file as sim/derive_<topic>.tcl
foreach f [lsort [glob -nocomplain -directory [file dirname [info script]] derive_*.tcl]] { source $f }

proc ::derive::apply {bench rows} {
    op_sane $rows
    if {[info commands ::derive::$bench] eq ""} { return $rows }
    set out $rows
    foreach run [lsort -unique -integer [lmap r $rows {lindex $r 3}]] {
        set mine [lmap r $rows {expr {[lindex $r 3] == $run ? $r : [continue]}}]
        foreach d [::derive::$bench $mine] { lappend out [list {*}$d $run] }
    }
    return $out
}

# Run for every bench before its figures are derived: a channel bench prints the input node's operating point
# (op_vin), pushed out of range by the bench when sim/op_checked.ngs found no physical and settled op (opok = 0);
# outside 0.3..1.0 V no figure of the run is trusted.
proc ::derive::op_sane {rows} {
    foreach r $rows {
        if {[string match op_vin* [lindex $r 0]] && ([lindex $r 1] < 0.3 || [lindex $r 1] > 1.0)} {
            error "operating point not physical or not settled ([lindex $r 0] = [lindex $r 1] V): no figure trusted"
        }
    }
}

proc ::derive::values {rows prefix} {
    set d [dict create]
    foreach r $rows {
        if {[string match "$prefix:*" [lindex $r 0]]} { dict set d [string range [lindex $r 0] [string length $prefix:] end] [lindex $r 1] }
    }
    return $d
}

# gain = least-squares slope of peak amplitude (mV) against injected charge (fC), per leakage and feedback setting
proc ::derive::charge_response {rows} {
    set amp [values $rows inj_amp]
    set q [values $rows inj_q]
    set groups {}
    set slopes [dict create]
    dict for {k v} $amp { lappend groups [join [lrange [split $k :] 0 1] :] }
    set out {}
    foreach g [lsort -unique $groups] {
        set pts {}
        dict for {k v} $amp { if {[string match $g:* $k]} { lappend pts [list [dict get $q $k] $v] } }
        if {[llength $pts] < 3} { error "derive charge_response: fewer than 3 charges for $g" }
        lassign [math::statistics::linear-model [lmap p $pts {lindex $p 0}] [lmap p $pts {lindex $p 1}]] a slope
        regexp {leak(\d+):rf(\d)} $g -> lk rf
        lappend out [list [expr {$rf ? "gain_rf25k" : "gain"}]:leak$lk $slope mV/fC]
        dict set slopes $lk:$rf $slope
    }
    # leakage_shift: the discriminator's resting level (v(ap)-v(an) at each case's operating point) from 0 to 2 uA
    # leakage, in fC: the shift over the gain of the same feedback setting at 2 uA (the signals that meet the moved
    # threshold come with the leakage). Magnitude, for a shift either way moves the threshold; the signed shift is
    # rest_shift (mV).
    set rest [values $rows rest_level]
    foreach rf {0 1} name {rf50k rf25k} {
        foreach k [list leak0:rf$rf leak2:rf$rf] { if {![dict exists $rest $k]} { error "derive charge_response: no rest_level:$k" } }
        set dv [expr {[dict get $rest leak2:rf$rf] - [dict get $rest leak0:rf$rf]}]
        lappend out [list rest_shift:$name $dv mV]
        lappend out [list leakage_shift:$name [expr {abs($dv) / [dict get $slopes 2:$rf]}] fC]
    }
    return $out
}

proc ::derive::code_table {} {
    set t {}
    foreach r [runner::read_tsv [file join $::runner::root spec peaking_codes.tsv]] { dict set t [dict get $r code] [dict get $r peaking_ns] }
    return $t
}

# peaking error against the code table, per code, in %
proc ::derive::peaking_codes {rows} {
    set tp [values $rows peaking_time]
    set out {}
    dict for {code nominal} [code_table] {
        if {![dict exists $tp code$code]} { error "derive peaking_codes: no peaking time for code $code" }
        set e [expr {abs([dict get $tp code$code] - $nominal) / $nominal * 100.0}]
        lappend out [list peaking_error:code$code $e %]
    }
    return $out
}

# time walk = latest - earliest discriminator delay over the charges. Each charge is measured from the injection
# pulse's current (walk_q:q<Q>, fC); one more than walk_q_tol (relative) off its nominal Q fails the run: the step
# that sets the charge is wrong (as a CAL step taken through 52 fF was, its charges 6 % high), no figure trusted.
namespace eval ::derive { variable walk_q_tol 0.005 }
proc ::derive::walk_charges {rows} {
    variable walk_q_tol
    set qm [values $rows walk_q]
    set bad {}
    foreach k [concat q1 [dict keys [values $rows walk_delay]]] {
        if {![dict exists $qm $k]} { lappend bad "$k not measured"; continue }
        set nom [string range $k 1 end]
        set m [dict get $qm $k]
        if {abs($m - $nom) > $walk_q_tol * $nom} { lappend bad "$k measured [format %.4g $m] fC" }
    }
    if {[llength $bad]} {
        error "time_walk: injected charge off its nominal by more than [expr {$walk_q_tol * 100}] % ([join $bad {, }]): no figure trusted"
    }
}
proc ::derive::time_walk {rows} {
    walk_charges $rows
    set d [dict values [values $rows walk_delay]]
    if {[llength $d] < 2} { error "derive time_walk: fewer than 2 delays" }
    return [list [list time_walk [expr {[tcl::mathfunc::max {*}$d] - [tcl::mathfunc::min {*}$d]}] ns]]
}

# worst saturation margin of the run, beside the per-device margins
proc ::derive::supply_op {rows} {
    set m [values $rows sat_margin]
    set sorted [lsort -real -stride 2 -index 1 $m]
    lassign $sorted who worst
    return [list [list sat_margin_min $worst V] [list sat_margin_worst_device:$who $worst V]]
}

# DNL/INL of the three DACs (sim/dac_linearity.tcl), per run
proc ::derive::dac_rows {rows} {
    if {[info commands ::daclin::derive_run] eq ""} { source [file join $::runner::root sim dac_linearity.tcl] }
    return [::daclin::derive_run $rows]
}
proc ::derive::dac_linearity {rows} { dac_rows $rows }
proc ::derive::dac_linearity_mc {rows} { dac_rows $rows }

# feedback resistance of each setting (kOhm): rf0 = 50 kOhm setting, rf1 = 25 kOhm setting
proc ::derive::feedback_resistance {rows} {
    set r [values $rows rf_kohm]
    foreach {k name} {rf0 rf50k rf1 rf25k} {
        if {![dict exists $r $k]} { error "derive feedback_resistance: no rf_kohm:$k" }
        lappend out [list feedback_values:$name [dict get $r $k] kOhm]
    }
    return $out
}

# Linear range: the small-charge slope g is the least-squares slope through the origin of the two smallest charges;
# a stage leaves its linear range at the first charge whose peak is more than 5 % off g * charge, either way (the
# booster's common-source pair expands before it compresses), interpolated between the last point inside and the
# first outside. Saturation: the first charge after which the incremental gain between sweep points is under 10 %
# of g. Not reached within the sweep: the largest charge with qualifier :not_reached, never more than simulated.
proc ::derive::linearity {rows} {
    set q [values $rows lin_q]
    set keys [lsort -real -index 1 -stride 2 $q]
    set out {}
    foreach stage {preamp booster} {
        set a [values $rows lin_$stage]
        set pts {}
        foreach {k qq} $keys { lappend pts [list $qq [dict get $a $k]] }
        lassign [lindex $pts 0] q1 a1; lassign [lindex $pts 1] q2 a2
        set g [expr {($q1*$a1 + $q2*$a2) / ($q1*$q1 + $q2*$q2)}]
        set lim ""; set prev ""
        foreach p $pts {
            lassign $p qq aa
            set dev [expr {abs($aa / ($g * $qq) - 1.0)}]
            if {$dev > 0.05} {
                if {$prev eq ""} { set lim $qq } else {
                    lassign $prev pq pd
                    set lim [expr {$pq + ($qq - $pq) * (0.05 - $pd) / ($dev - $pd)}]
                }
                break
            }
            set prev [list $qq $dev]
        }
        set sat ""
        foreach p0 [lrange $pts 0 end-1] p1 [lrange $pts 1 end] {
            if {([lindex $p1 1] - [lindex $p0 1]) / ([lindex $p1 0] - [lindex $p0 0]) < 0.1 * $g} { set sat [lindex $p0 0]; break }
        }
        lappend out [list lin_slope_$stage $g mV/fC]
        set qmax [lindex $pts end 0]
        lappend out [expr {$lim eq "" ? [list linear_range_$stage:not_reached $qmax fC] : [list linear_range_$stage $lim fC]}]
        lappend out [expr {$sat eq "" ? [list saturation_charge_$stage:not_reached $qmax fC] : [list saturation_charge_$stage $sat fC]}]
    }
    return $out
}
