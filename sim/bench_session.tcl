#!/usr/bin/env tclsh
# Benchmark (printed, not a timed test): time per `op` with a fresh ngspice per analysis against one ngspice
# kept loaded on a pipe, as the trim search will use it. Usage: tclsh sim/bench_session.tcl ?fresh_runs? ?session_ops?
source [file join [file dirname [info script]] runner.tcl]
lassign [list {*}$argv 3 50] nfresh nops

set job [runner::prepare op_timing corner tt temp 27 vdd 1.80]
set t0 [clock milliseconds]
for {set i 0} {$i < $nfresh} {incr i} { runner::run_job $job }
set fresh [expr {([clock milliseconds] - $t0) / double($nfresh)}]

set t0 [clock milliseconds]
set ch [runner::session_open [dict get $job deck]]
set load [expr {[clock milliseconds] - $t0}]
set t0 [clock milliseconds]
set ids {}
for {set i 0} {$i < $nops} {incr i} {
    # change the bias each time so every op is a real new solution
    set vg [expr {0.5 + 0.002 * $i}]
    set out [runner::session_cmd $ch "alter VGN dc = $vg\nop\nlet idn = -i(VDN)\necho RESULT nfet_id \$&idn A"]
    lappend ids [lindex [lindex [runner::session_results $out] 0] 1]
}
set per [expr {([clock milliseconds] - $t0) / double($nops)}]
runner::session_close $ch
if {[llength [lsort -unique $ids]] < $nops} { puts stderr "bench_session: ops did not change the solution"; exit 1 }
puts [format "fresh ngspice per op : %8.1f ms (mean of %d, models loaded each time)" $fresh $nfresh]
puts [format "kept-loaded session  : %8.1f ms to load once, then %.1f ms per op (%d ops)" $load $per $nops]
puts [format "speed-up per op      : %8.0fx" [expr {$fresh / $per}]]
