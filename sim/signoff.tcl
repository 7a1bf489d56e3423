#!/usr/bin/env tclsh
# make sim / make full: run every channel bench (schematics under xschem/benches/) through the runner.
#   tclsh sim/signoff.tcl sim ci|full
# The analysis benches (xschem/analysis/) belong to `make hand`.
source [file join [file dirname [info script]] runner.tcl]
lassign $argv step mode
set benches {}
foreach r [runner::read_tsv [file join $runner::root sim benches.tsv]] {
    if {[string match xschem/benches/* [dict get $r schematic]]} { lappend benches [dict get $r bench] }
}
if {![llength $benches]} {
    exec [info nameofexecutable] [file join $runner::root sim pending.tcl] $step 3 "the channel schematic and its charge-response benches" >@stdout
    exit 0
}
set fail 0
foreach b $benches {
    if {[catch {exec [info nameofexecutable] [file join $runner::root sim run.tcl] -bench $b -mode $mode >@stdout 2>@stderr}]} { incr fail }
}
if {!$fail && [catch {exec [info nameofexecutable] [file join $runner::root sim plot_channel.tcl] >@stdout 2>@stderr}]} { incr fail }
exit [expr {$fail ? 1 : 0}]
