# The spec table carries every brief row with the brief's figures unchanged; limits are frozen after the
# hand-analysis milestone. Each guard is shown to fail on a planted copy.
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root sim spec.tcl]
set specf [file join $root spec channel_spec.tsv]
set brief [spec::brief_file]
set frozen [file join $root tests cases frozen_limits.tsv]
set tmp [file join $root build tests spec]
file mkdir $tmp

# a copy of the spec table with one line changed by a Tcl command on its fields
proc planted {name script} {
    global specf tmp
    set fh [open $specf r]; set lines [split [string trimright [read $fh] \n] \n]; close $fh
    set out {}
    foreach l $lines {
        set f [split $l \t]
        set f [apply [list f $script] $f]
        if {$f ne "DROP"} { lappend out [join $f \t] }
    }
    set p [file join $tmp $name.tsv]
    set fh [open $p w]; puts $fh [join $out \n]; close $fh
    return $p
}

test brief-present {the brief is where the project expects it} -body { file exists $brief } -result 1

# The fixture is held to the sha256 recorded when it was taken (tests/fixtures/SOURCES.tsv), on every machine; where
# the customer's file is on disk (the project's machines, not a clean clone elsewhere) it is held to that file too.
package require sha256
proc recorded_sha {name} {
    global root
    foreach r [runner::read_tsv [file join $root tests fixtures SOURCES.tsv]] { if {[dict get $r file] eq $name} { return [dict get $r sha256] } }
    return "none recorded"
}
test brief-fixture-current {the fixture copy is the customer's brief: the recorded sha256, and the file itself where it is on disk} -body {
    set got [sha2::sha256 -hex -filename $brief]
    set shared [spec::shared_brief]
    set there [expr {[file exists $shared] ? [sha2::sha256 -hex -filename $shared] : [recorded_sha brief.tsv]}]
    list [expr {$got eq [recorded_sha brief.tsv]}] [expr {$got eq $there}]
} -result {1 1}
test brief-fixture-planted {a fixture changed by one character no longer has the recorded sha256} -body {
    set fh [open $brief r]; set t [read $fh]; close $fh
    set p [file join $tmp brief_planted.tsv]
    set fh [open $p w]; puts -nonewline $fh [string map {"\t50\t70\t" "\t50\t71\t"} $t]; close $fh
    expr {[sha2::sha256 -hex -filename $p] eq [recorded_sha brief.tsv]}
} -result 0

test spec-sound {every brief row, figures unchanged, limits as frozen} -body {
    spec::validate $specf $brief $frozen
} -result {}

test planted-missing-row {dropping a brief row is caught} -body {
    set p [planted missing {if {[lindex $f 0] eq "time_walk"} { return DROP }; return $f}]
    spec::validate $p $brief
} -match glob -result "*brief row 'time_walk' missing*"

test planted-brief-figure {changing a brief figure in the table is caught} -body {
    set p [planted figure {if {[lindex $f 0] eq "enc"} { lset f 3 1200 }; return $f}]
    spec::validate $p $brief
} -match glob -result "*row 'enc': brief_max is '1200' but the brief says '1000'*"

test planted-unreasoned-limit {a limit that differs from the brief without a reason is caught} -body {
    set p [planted limit {if {[lindex $f 0] eq "gain"} { lset f 5 45; lset f 7 "" }; return $f}]
    spec::validate $p $brief
} -match glob -result "*row 'gain': limit_min differs from the brief without a limit_reason*"

test planted-moved-limit {moving a limit after the milestone is caught even with a reason} -body {
    set p [planted moved {if {[lindex $f 0] eq "supply_current"} { lset f 6 5; lset f 7 "more power" }; return $f}]
    spec::validate $p $brief $frozen
} -match glob -result "*row 'supply_current': limit_max changed after the hand-analysis milestone*"

test planted-project-row {a project row (not in the brief) without a limit_reason, or with a brief figure, is caught} -body {
    set p [planted project {if {[lindex $f 0] eq "leakage_shift"} { lset f 7 ""; lset f 3 1 }; return $f}]
    spec::validate $p $brief
} -result {{row 'leakage_shift': not a brief row but has brief figures} {row 'leakage_shift': not a brief row and no limit_reason}}

test frozen-complete {the frozen limits list every brief row} -body {
    set ids {}
    foreach r [runner::read_tsv $frozen] { lappend ids [dict get $r id] }
    set miss {}
    foreach b [runner::read_tsv $brief] { if {[dict get $b id] ni $ids} { lappend miss [dict get $b id] } }
    set miss
} -result {}

cleanupTests
