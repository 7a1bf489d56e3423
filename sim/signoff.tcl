#!/usr/bin/env tclsh
# make sim / make full: run every channel bench (schematics under xschem/benches/) through the runner.
#   tclsh sim/signoff.tcl sim ci|full|typical    (typical: every channel bench at tt/27 C/1.80 V only, short form)
# The analysis benches (xschem/analysis/) belong to `make hand`.
source [file join [file dirname [info script]] runner.tcl]
lassign $argv step mode
set benches {}
foreach r [runner::read_tsv [file join $runner::root sim benches.tsv]] {
    if {[string match xschem/benches/* [dict get $r schematic]]} { lappend benches [dict get $r bench] }
}
if {![llength $benches]} { puts "signoff: no channel bench in sim/benches.tsv"; exit 1 }
# One pool over all benches: each bench runs its corners one after another (BEAMTRIM_JOBS=1) and up to nproc
# benches run at once. Per-bench pools left cores idle on a 2-core CI machine (three corners on two cores), and
# the long noise benches then ran alone; longest benches start first.
set order {rice_crossings trnoise_static scurve_noise enc_noise dac_linearity_mc dac_linearity}
set benches [concat [lmap b $order {expr {$b in $benches ? $b : [continue]}}] [lmap b $benches {expr {$b in $order ? [continue] : $b}}]]
set slots [runner::nproc]
set fail 0
set running {}
set ::env(BEAMTRIM_JOBS) 1
proc reap {chn b t0} {
    global running fail
    if {[gets $chn line] >= 0} { puts $line; return }
    if {![eof $chn]} return
    fconfigure $chn -blocking 1
    if {[catch {close $chn}]} { incr fail; puts "signoff: $b FAILED" }
    puts [format "signoff: %s done in %d s" $b [expr {[clock seconds] - $t0}]]
    dict unset running $chn
    set ::wake 1
}
while {[llength $benches] || [dict size $running]} {
    while {[llength $benches] && [dict size $running] < $slots} {
        set b [lindex $benches 0]; set benches [lrange $benches 1 end]
        set cmd [list [info nameofexecutable] [file join $runner::root sim run.tcl] -bench $b]
        if {$mode eq "typical"} { lappend cmd -corner tt -temp 27 -vdd 1.80 -mode ci } else { lappend cmd -mode $mode }
        set chn [open "|$cmd 2>@stderr" r]
        fconfigure $chn -blocking 0 -buffering line
        fileevent $chn readable [list reap $chn $b [clock seconds]]
        dict set running $chn $b
    }
    vwait ::wake
}
if {!$fail && [catch {exec [info nameofexecutable] [file join $runner::root sim plot_channel.tcl] >@stdout 2>@stderr}]} { incr fail }
exit [expr {$fail ? 1 : 0}]
