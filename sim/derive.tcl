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
# (op_vin); outside 0.3..1.0 V the op has landed in a non-physical
# state and no figure of the run is trusted.
proc ::derive::op_sane {rows} {
    foreach r $rows {
        if {[string match op_vin* [lindex $r 0]] && ([lindex $r 1] < 0.3 || [lindex $r 1] > 1.0)} {
            error "operating point not physical ([lindex $r 0] = [lindex $r 1] V): no figure trusted"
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
    dict for {k v} $amp { lappend groups [join [lrange [split $k :] 0 1] :] }
    set out {}
    foreach g [lsort -unique $groups] {
        set pts {}
        dict for {k v} $amp { if {[string match $g:* $k]} { lappend pts [list [dict get $q $k] $v] } }
        if {[llength $pts] < 3} { error "derive charge_response: fewer than 3 charges for $g" }
        lassign [math::statistics::linear-model [lmap p $pts {lindex $p 0}] [lmap p $pts {lindex $p 1}]] a slope
        regexp {leak(\d+):rf(\d)} $g -> lk rf
        lappend out [list [expr {$rf ? "gain_rf25k" : "gain"}]:leak$lk $slope mV/fC]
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

# time walk = latest - earliest discriminator delay over the charges
proc ::derive::time_walk {rows} {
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
