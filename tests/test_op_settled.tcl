# Settled operating points (issue 17, item 3): the op a channel bench takes after sim/op_checked.ngs (the accepted
# transient op it leaves in force) agrees with a long-settled reference (a 200 us transient op at a 5 ns step) at
# every CI corner, within op_checked's stated bound (0.5 mV on the leakage loop's hold node, AP, AN, the preamp
# output and DOUT; 1 uA of supply current); the benches' old unchecked 12 us transient op does not at some CI corner
# (so the comparison can fail); and with the settle criterion given one round only (planted in a copy of the design:
# tests/cases/plant_sim_op_one_round.patch), at the corner that needed the longest settle, the runner refuses the run.
# ngspice runs: one per CI corner (checked op, reference and 12 us op in one deck), then one planted run: 4 in all.
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set tclsh [info nameofexecutable]
set work [file join $root build tests op_settled]
file mkdir $work
source [file join $root sim runner.tcl]
source [file join $root tests plant.tcl]

# op_checked.ngs's bound on the accepted op, by quantity (V for nodes, mA for the supply current as the bench prints it)
set tol {isup 1e-3 ea2 0.5e-3 ap 0.5e-3 an 0.5e-3 pout 0.5e-3 dout 0.5e-3}
# the transient op length every channel bench starts from
set start_len 12e-6

# runs sim/run.tcl of the design in DIR (this one, or a planted copy) on the op_settled test bench;
# returns {exitcode run.tcl-lines results-file}
proc run {dir name args} {
    global tclsh work
    set res [file join $work $name.tsv]
    file delete -force $res
    set rc [catch {plant::exec $dir $tclsh sim/run.tcl -registry tests/cases/benches.tsv -bench op_settled -out $res {*}$args} log]
    set lines {}
    foreach l [split $log \n] { if {[string match run.tcl:* $l]} { lappend lines $l } }
    return [list [expr {$rc ? 1 : 0}] [join $lines " | "] $res]
}

# corner -> {quantity value} of the main run
proc figures {file} {
    set d [dict create]
    foreach r [runner::read_tsv $file] { dict set d [dict get $r corner]/[dict get $r temp]/[dict get $r vdd] [dict get $r quantity] [dict get $r value] }
    return $d
}

# the quantities of KIND (chk, raw) that differ from the reference by more than the tolerance, with the difference
proc far {fig kind} {
    global tol
    set bad {}
    dict for {q t} $tol {
        set d [expr {[dict get $fig ${kind}_$q] - [dict get $fig ref_$q]}]
        if {abs($d) > $t} { lappend bad $q [format %.3g $d] }
    }
    return $bad
}

lassign [run $root main] main_rc main_msg main_res
set corners [lmap c [runner::corner_set ci] {string cat [dict get $c corner]/[dict get $c temp]/[dict get $c vdd]}]

test settled-every-corner {at every CI corner the checked op agrees with a 200 us transient op within the tolerance} -body {
    if {$main_rc} { return "run failed: $main_msg" }
    set fig [figures $main_res]
    set out {}
    foreach c $corners {
        if {![dict exists $fig $c]} { lappend out "$c: no figures"; continue }
        set bad [far [dict get $fig $c] chk]
        if {[llength $bad]} { lappend out "$c: $bad" }
    }
    set out
} -result {}

test comparison-can-fail {the benches' old 12 us transient op is off the 200 us reference at some CI corner} -body {
    if {$main_rc} { return "run failed: $main_msg" }
    set fig [figures $main_res]
    set off {}
    foreach c $corners { if {[dict exists $fig $c] && [llength [far [dict get $fig $c] raw]]} { lappend off $c } }
    expr {[llength $off] > 0}
} -result 1

# planted fault: one round only (12 us against 24 us) at the corner whose op needed the longest transient, in a copy
# of the design whose sim/op_checked.ngs is patched; the check finds no settled op at any step, opok = 0, and the
# copy's runner refuses the run
test plant-too-few-rounds {with the settle criterion cut to one round the runner refuses the run at an unsettled corner} -body {
    if {$main_rc} { return "run failed: $main_msg" }
    set fig [figures $main_res]
    set worst ""; set len 0
    foreach c $corners {
        if {[dict exists $fig $c] && [dict get $fig $c chk_len] > $len} { set len [dict get $fig $c chk_len]; set worst $c }
    }
    if {$len <= $start_len * 1.5} { return "no CI corner needed more than one round: nothing to plant at" }
    lassign [split $worst /] corner temp vdd
    set copy [plant::copy [file join $work copy]]
    plant::apply $copy tests/cases/plant_sim_op_one_round.patch
    lassign [run $copy plant -corner $corner -temp $temp -vdd $vdd] rc msg res
    list $rc [string match "*operating point not physical or not settled*" $msg] [file exists $res]
} -result {1 1 0}

cleanupTests
