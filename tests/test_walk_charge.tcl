# Exact charges in the time-walk bench (issue 17, item 4). xschem/benches/tb_time_walk.sch draws each charge out of
# IN as a current pulse of amplitude q / tinj and measures it from the pulse's own current (walk_q:q<Q>);
# sim/derive.tcl fails the run when a measured charge is more than walk_q_tol (0.5 %) off its nominal.
#  1. make sim's figures (run here when absent): at every CI corner each charge (the 1 fC threshold pulse and the
#     walk charges) is measured and within the tolerance.
#  2. the tolerance itself, on synthetic rows: 0.4 % off passes, 0.6 % off and a missing charge fail.
#  3. the bench with a wrong step (tinj halved, every charge 2x, as a CAL step taken through 52 fF for the drawn
#     55 fF was 6 % high), planted in a copy of the design (tests/cases/plant_walk_step.patch), is refused by the
#     copy's runner at tt, naming the charges; about 50 s of one core.
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set tclsh [info nameofexecutable]
source [file join $root sim runner.tcl]
source [file join $root sim derive.tcl]
source [file join $root tests plant.tcl]

set nominal {1 1.2 1.5 2 3 5 8 11}

proc walk_rows {} {
    global root tclsh
    set f [file join $root build results time_walk.schematic.tsv]
    if {![file exists $f]} { exec $tclsh [file join $root sim run.tcl] -bench time_walk -set ci 2>@1 }
    return [runner::read_tsv $f]
}

test walk-charges-ci {make sim's walk bench: at every CI corner every charge measured within 0.5 % of its nominal} -body {
    set rows [walk_rows]
    set bad {}
    foreach c [runner::corner_set ci] {
        foreach q $nominal {
            set m [lmap r $rows {expr {[dict get $r corner] eq [dict get $c corner] && [dict get $r quantity] eq "walk_q:q$q" ? [dict get $r value] : [continue]}}]
            if {[llength $m] != 1} { lappend bad "[dict get $c corner] q$q: [llength $m] measurement(s)"; continue }
            if {abs([lindex $m 0] - $q) > $::derive::walk_q_tol * $q} { lappend bad "[dict get $c corner] q$q: [lindex $m 0] fC" }
        }
    }
    set bad
} -result {}

# synthetic rows of one run: every charge at nominal x scale, a delay per walk charge
proc synth {scale {drop ""}} {
    global nominal
    set rows {}
    foreach q $nominal {
        if {"q$q" ne $drop} { lappend rows [list walk_q:q$q [expr {$q * $scale}] fC 0] }
        if {$q != 1} { lappend rows [list walk_delay:q$q [expr {6.0 / $q}] ns 0] }
    }
    return $rows
}
test walk-tolerance {0.4 % off passes; 0.6 % off and a missing charge fail the run} -body {
    list [catch {derive::time_walk [synth 1.004]}] \
        [catch {derive::time_walk [synth 1.006]} m1] [string match "*more than 0.5 %*q11 measured 11.07 fC*" $m1] \
        [catch {derive::time_walk [synth 1.0 q3]} m2] [string match "*q3 not measured*" $m2]
} -result {0 1 1 1 1}

test walk-wrong-step-refused {the bench with every step 2x (tinj halved, in a copy) is refused at tt, the charges named} -body {
    set copy [plant::copy [file join $root build test_walk_charge copy]]
    plant::apply $copy tests/cases/plant_walk_step.patch
    set rc [catch {exec $tclsh [file join $copy sim run.tcl] -bench time_walk -corner tt -temp 27 -vdd 1.80 2>@1} msg]
    list $rc [string match "*injected charge off its nominal*q1.2 measured 2.4 fC*" $msg]
} -result {1 1}

cleanupTests
