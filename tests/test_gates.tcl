# Every gate proven at its limit (issue 16, item 4): each line of tests/cases/gates.tsv runs through the one routine
# gates::verdict (tests/gates.tcl), which calls the project's own decision code (sim/check.tcl as a subprocess,
# verify/drc.tcl, lvs.tcl, guard_ring.tcl, faults.tcl procs) on synthetic input, and must give its expected verdict.
# Coverage: every row and side of spec/channel_spec.tsv, the DRC count, the LVS match, the guard ring's clearance,
# reach and closure, and every check of tests/cases/fault_*.dict need a case just past the limit (FAIL) and one
# just inside (PASS); a spec side also one at the limit (PASS: limits are inclusive). "Just" is checked too: within
# 1 % of the limit (absolute 1 for count and bool rows). No EDA tool runs here.
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests gates.tcl]

set cases [gates::cases]

# one test a case
set i 0
foreach c $cases {
    incr i
    dict with c {
        test gate-$i-$kind-$gate-$side-$case "$kind $gate $side $case: $why" -body {
            gates::verdict [dict get $c kind] [dict get $c gate] [dict get $c input]
        } -result $expect
    }
}

# the sides a spec row has
proc sides {row} {
    set s {}
    if {[dict get $row limit_min] ne ""} { lappend s min }
    if {[dict get $row limit_max] ne ""} { lappend s max }
    return $s
}

# what the cases lack: spec row/side without past (FAIL), inside (PASS), at (PASS); the other gates without past
# and inside; each fault check without caught (FAIL) and not caught (PASS)
proc coverage {specfile faultdir cases} {
    set have [dict create]
    foreach c $cases {
        dict set have [list [dict get $c kind] [dict get $c gate] [dict get $c side] [dict get $c case] [dict get $c expect]] 1
    }
    set need {}
    foreach row [runner::read_tsv $specfile] {
        set id [dict get $row id]
        if {![llength [sides $row]]} { lappend need "spec $id: no limit" }
        foreach s [sides $row] {
            foreach {case expect} {past FAIL inside PASS at PASS} { lappend need [list spec $id $s $case $expect] }
        }
    }
    foreach {k g s} {drc count max   drc count value   drc magic_output value   drc klayout_report value   lvs netgen match
                     guard_ring clearance min   guard_ring reach max   guard_ring closed gap} {
        lappend need [list $k $g $s past FAIL]
        if {$s ni {value}} { lappend need [list $k $g $s inside PASS] }
    }
    foreach d [faults::cases $faultdir] {
        foreach ch [dict get $d checks] {
            set g [dict get $d name]/[dict get $ch kind]
            set anyside {}
            foreach {case expect} {past FAIL inside PASS} {
                set ok 0
                foreach k [dict keys $have [list fault $g * $case $expect]] { set ok 1 }
                if {!$ok} { lappend need "fault $g: no $case case ($expect)" }
            }
        }
    }
    set miss {}
    foreach n $need {
        if {[llength $n] == 5 && [dict exists $have $n]} continue
        lappend miss $n
    }
    return $miss
}

test coverage {every spec row/side, the DRC, LVS and guard-ring gates and each fault check have their cases} -body {
    coverage [file join $root spec channel_spec.tsv] [file join $root tests cases] $cases
} -result {}

test coverage-fails-on-new-row {a row added to the spec without gate cases fails the coverage test (both sides)} -body {
    set f [file join $gates::work spec_plus.tsv]
    file mkdir [file dirname $f]
    set fh [open [file join $root spec channel_spec.tsv]]; set t [read $fh]; close $fh
    set fh [open $f w]
    puts -nonewline $fh $t
    puts $fh [join {new_row {a new figure} 1 2 V 1 2 {} {} supply_op schematic ci} \t]
    close $fh
    coverage $f [file join $root tests cases] $cases
} -result {{spec new_row min past FAIL} {spec new_row min inside PASS} {spec new_row min at PASS} {spec new_row max past FAIL} {spec new_row max inside PASS} {spec new_row max at PASS}}

test coverage-fails-on-new-fault-check {a fault check without its cases fails the coverage test} -body {
    set d [file join $gates::work faultdir]
    file delete -force $d; file mkdir $d
    set fh [open [file join $d fault_extra.dict] w]
    puts $fh "# Deliberate test bug: planted in a copy of the design by verify/faults.tcl, never in the product.\n# Breaks: nothing (a stand-in).\n# Caught by: its drc check."
    puts $fh {name extra what w edits {} checks {{kind drc cell dac8 expect x finding y}}}
    close $fh
    coverage [file join $root spec channel_spec.tsv] $d $cases
} -result {{fault extra/drc: no past case (FAIL)} {fault extra/drc: no inside case (PASS)}}

# "just": a spec case's values lie within 1 % of the limit (absolute 1 for count and bool) on the named side; at = equal
proc near {row side case values} {
    set lim [dict get $row limit_$side]
    # count and bool: past is 1 away, and the nearest inside value is the limit itself
    set discrete [expr {[dict get $row unit] in {count bool}}]
    set tol [expr {$discrete ? 1.0 : 0.01 * abs($lim)}]
    set lo [dict get $row limit_min]; set hi [dict get $row limit_max]
    set bad {}
    set edge 0
    foreach v $values {
        if {![string is double -strict $v]} { lappend bad "$v is not a number"; continue }
        set out [expr {($lo ne "" && $v < $lo) || ($hi ne "" && $v > $hi)}]
        set d [expr {$side eq "max" ? $v - $lim : $lim - $v}]
        switch $case {
            past { if {$out && $d > 0 && $d <= $tol + 1e-12} { incr edge } elseif {$out} { lappend bad "$v is past by more than $tol" } }
            inside { if {$out} { lappend bad "$v is outside" } elseif {-$d <= $tol + 1e-12 && ($d < 0 || $discrete)} { incr edge } }
            at { if {$out} { lappend bad "$v is outside" } elseif {abs($d) < 1e-12} { incr edge } }
        }
    }
    if {!$edge} { lappend bad "no value just $case the $side limit $lim" }
    return $bad
}

test just-past-and-inside {spec and fault spec_row cases on a min/max side sit within 1 % of the limit (count/bool: 1)} -body {
    set bad {}
    foreach c $cases {
        if {[dict get $c side] ni {min max}} continue
        switch [dict get $c kind] {
            spec {
                set row [gates::spec_row [dict get $c gate]]
                set values [lmap t [gates::tokens [dict get $c input]] {lindex $t 2}]
            }
            fault {
                set ch [gates::fault_check [dict get $c gate]]
                if {[dict get $ch kind] ne "spec_row" || ![dict exists $c input] || ![dict exists [dict get $c input] values]} continue
                set row [gates::spec_row [dict get $ch row]]
                set values [lmap qv [dict get [dict get $c input] values] {lindex [split $qv =] 1}]
            }
            guard_ring {
                set in [dict get $c input]
                set offs {}
                foreach s {offset left right top bottom} { if {[dict exists $in $s]} { lappend offs [dict get $in $s] } }
                set lim [expr {[dict get $c gate] eq "clearance" ? $guard_ring::clear : $guard_ring::reach}]
                if {[dict get $c side] eq "min"} { set v [tcl::mathfunc::min {*}$offs] } else { set v [tcl::mathfunc::max {*}$offs] }
                set d [expr {[dict get $c side] eq "max" ? $v - $lim : $lim - $v}]
                set ok [switch [dict get $c case] {
                    past { expr {$d > 0 && $d <= 0.01 * $lim + 1e-12} }
                    inside { expr {$d < 0 && -$d <= 0.01 * $lim + 1e-12} }
                    at { expr {abs($d) < 1e-12} }
                }]
                if {!$ok} { lappend bad "guard_ring [dict get $c gate] [dict get $c case] $in" }
                continue
            }
            default continue
        }
        foreach b [near $row [dict get $c side] [dict get $c case] $values] {
            lappend bad "[dict get $c kind] [dict get $c gate] [dict get $c side] [dict get $c case]: $b"
        }
    }
    set bad
} -result {}

test case-expectations {past expects FAIL (or MISSED for a fault check), inside and at expect PASS} -body {
    set bad {}
    foreach c $cases {
        set ok [switch [dict get $c case] {
            past { expr {[dict get $c expect] eq "FAIL" || ([dict get $c kind] eq "fault" && [dict get $c expect] eq "MISSED")} }
            inside - at { expr {[dict get $c expect] eq "PASS"} }
            default { expr 0 }
        }]
        if {!$ok} { lappend bad "[dict get $c kind] [dict get $c gate] [dict get $c side] [dict get $c case] [dict get $c expect]" }
    }
    set bad
} -result {}

cleanupTests
