#!/usr/bin/env tclsh
# Command line of the one runner.
#   tclsh sim/run.tcl -bench NAME [-set ci|skew|full] [-corner C -temp T -vdd V] [-view schematic|extracted]
#                     [-seed N] [-runs N] [-mode ci|full] [-out FILE] [-registry FILE]
# Writes build/results/<bench>.<view>.tsv (or -out). On any error: one line on stderr, exit 1, no figures.
# -view extracted: the channel and dac8 subckts come from build/pex (verify/pex.tcl; sim/runner.tcl, extracted view).
source [file join [file dirname [info script]] runner.tcl]

proc usage {} {
    puts stderr "usage: run.tcl -bench NAME ?-set SET | -corner C -temp T -vdd V? ?-view schematic|extracted? ?-seed N? ?-runs N? ?-mode ci|full? ?-out FILE? ?-param k=v,k=v?"
    exit 2
}

set o [dict create -set "" -corner "" -temp 27 -vdd 1.80 -view schematic -seed 1 -runs "" -mode ci -out "" -registry "" -param ""]
if {[llength $argv] % 2} usage
foreach {k v} $argv {
    if {![dict exists $o $k] && $k ne "-bench"} { puts stderr "run.tcl: unknown option $k"; exit 2 }
    dict set o $k $v
}
if {![dict exists $o -bench]} usage
set bench [dict get $o -bench]
if {[dict get $o -registry] ne ""} { set ::env(BEAMTRIM_BENCHES) [file normalize [dict get $o -registry]] }

set out [dict get $o -out]
if {$out eq ""} { set out [file join $runner::build results $bench.[dict get $o -view].tsv] }
if {[catch {
    set info [runner::bench_info $bench]
    set runs [dict get $o -runs]
    if {$runs eq ""} { set runs [dict get $info runs_[dict get $o -mode]] }
    if {[dict get $o -corner] ne ""} {
        set corners [list [dict create corner [dict get $o -corner] temp [dict get $o -temp] vdd [dict get $o -vdd]]]
    } else {
        set s [dict get $o -set]
        if {$s eq ""} { set s [dict get $info set_[dict get $o -mode]] }
        set corners [runner::corner_set $s]
    }
    # mismatch benches take the *_mm twin of each process corner
    set mm [expr {[dict exists $info mismatch] && [dict get $info mismatch] eq "yes"}]
    set net [runner::netlist [dict get $info schematic] [file join $runner::build netlist $bench]]
    set jobs {}
    foreach c $corners {
        set corner [dict get $c corner]
        if {$mm && ![string match *_mm $corner]} { append corner _mm }
        lappend jobs [runner::prepare $bench view [dict get $o -view] corner $corner temp [dict get $c temp] \
                          vdd [dict get $c vdd] seed [dict get $o -seed] runs $runs netlist $net mode [dict get $o -mode] \
                          params [string map {= " " , " "} [dict get $o -param]]]
    }
    lassign [runner::run_parallel $jobs $bench] rows errs
    if {[llength $errs]} {
        set more [expr {[llength $errs] > 1 ? " (and [expr {[llength $errs] - 1}] more run(s) failed)" : ""}]
        error "[lindex $errs 0]$more"
    }
} msg]} {
    puts stderr "run.tcl: $msg"
    file delete -force $out
    exit 1
}
runner::write_results $out $rows
puts "run.tcl: $bench: [llength $rows] figures from [llength $jobs] corner(s) -> [file tail $out]"
