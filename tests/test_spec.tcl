# The spec table carries every row of the customer's requirements with their figures unchanged; limits equal them or
# are stricter, never eased, and are frozen after the hand-analysis milestone. Each guard is shown to fail on a
# planted copy.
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

test brief-present {the customer's requirements are where the project expects them} -body { file exists $brief } -result 1

# The fixture is held to the customer's file beside the repository (../shared/spec/requirements.tsv) byte for byte, and
# to the sha256 recorded when it was taken (tests/fixtures/SOURCES.tsv). The customer's file missing is a failure.
package require sha256
proc recorded_sha {name} {
    global root
    foreach r [runner::read_tsv [file join $root tests fixtures SOURCES.tsv]] { if {[dict get $r file] eq $name} { return [dict get $r sha256] } }
    return "none recorded"
}
test brief-fixture-current {the fixture copy is the customer's requirements file and has the recorded sha256} -body {
    list [spec::fixture_problem $brief [spec::shared_brief]] [expr {[sha2::sha256 -hex -filename $brief] eq [recorded_sha requirements.tsv]}]
} -result {{} 1}
proc planted_copy {name map} {
    global brief tmp
    set fh [open $brief rb]; set t [read $fh]; close $fh
    set p [file join $tmp $name]
    set fh [open $p wb]; puts -nonewline $fh [string map $map $t]; close $fh
    return $p
}
test brief-fixture-planted {a fixture changed by one character differs from the customer's file and from the recorded sha256} -body {
    set p [planted_copy requirements_planted.tsv {"\t50\t70\t" "\t50\t71\t"}]
    list [string match "*differs from*" [spec::fixture_problem $p [spec::shared_brief]]] [expr {[sha2::sha256 -hex -filename $p] eq [recorded_sha requirements.tsv]}]
} -result {1 0}
test brief-shared-missing {the customer's file missing is a failure, never a pass on the recorded hash} -body {
    spec::fixture_problem $brief [file join $tmp no_such_dir requirements.tsv]
} -match glob -result "no file */no_such_dir/requirements.tsv"
test brief-fixture-missing {the fixture missing is a failure} -body {
    spec::fixture_problem [file join $tmp no_such_fixture.tsv] [spec::shared_brief]
} -match glob -result "no file */no_such_fixture.tsv"
test brief-shared-whitespace {a customer file that differs only in a trailing blank is different} -body {
    set p [planted_copy requirements_blank.tsv {"\n" " \n"}]
    string match "*differs from*" [spec::fixture_problem $brief $p]
} -result 1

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

test planted-eased-max {a maximum limit above the customer's, even with a reason, is caught} -body {
    set p [planted easedmax {if {[lindex $f 0] eq "enc"} { lset f 6 1000.1; lset f 7 "planted" }; return $f}]
    spec::validate $p $brief
} -result {{row 'enc': limit_max 1000.1 eases the customer's figure 1000}}

test planted-eased-min {a minimum limit below the customer's, even with a reason, is caught; one just stricter passes} -body {
    set a [planted easedmin {if {[lindex $f 0] eq "gain"} { lset f 5 49.99; lset f 7 "planted" }; return $f}]
    set b [planted strictmin {if {[lindex $f 0] eq "gain"} { lset f 5 50.01; lset f 7 "planted" }; return $f}]
    list [spec::validate $a $brief] [spec::validate $b $brief]
} -result {{{row 'gain': limit_min 49.99 eases the customer's figure 50}} {}}

test planted-dropped-bound {a customer bound with no project limit is caught} -body {
    set p [planted dropped {if {[lindex $f 0] eq "time_walk"} { lset f 6 ""; lset f 7 "planted" }; return $f}]
    spec::validate $p $brief
} -result {{row 'time_walk': limit_max is '' where the customer's figure bounds it at 5}}

test frozen-complete {the frozen limits list every brief row} -body {
    set ids {}
    foreach r [runner::read_tsv $frozen] { lappend ids [dict get $r id] }
    set miss {}
    foreach b [runner::read_tsv $brief] { if {[dict get $b id] ni $ids} { lappend miss [dict get $b id] } }
    set miss
} -result {}

cleanupTests
