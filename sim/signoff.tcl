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
# One pool over every (bench, corner) pair, nproc at a time: a bench's corners are separate runner calls, each
# writing its own part, merged into build/results/<bench>.schematic.tsv when all of them have passed. A pool of
# whole benches left one core on the Rice bench's three corners (16 min each on the CI machine) while the other
# had finished. Longest first: the noise benches lead.
set order {rice_crossings trnoise_static scurve_noise enc_noise dac_linearity_mc dac_linearity}
set benches [concat [lmap b $order {expr {$b in $benches ? $b : [continue]}}] [lmap b $benches {expr {$b in $order ? [continue] : $b}}]]
set partdir [file join $runner::build results parts]
file delete -force $partdir
file mkdir $partdir
set tasks {}
foreach b $benches {
    if {$mode eq "typical"} {
        set cs [list [dict create corner tt temp 27 vdd 1.80]]
        set m ci
    } else {
        set info [runner::bench_info $b]
        set cs [runner::corner_set [dict get $info set_$mode]]
        set m $mode
    }
    set i 0
    foreach c $cs {
        set part [file join $partdir $b.[incr i].tsv]
        lappend tasks [list $b $part [list -bench $b -corner [dict get $c corner] -temp [dict get $c temp] \
                                         -vdd [dict get $c vdd] -mode $m -out $part]]
        dict lappend parts $b $part
    }
    dict set left $b $i
}
set slots [runner::nproc]
set fail {}
set running {}
set started {}
set ::env(BEAMTRIM_JOBS) 1
proc reap {chn b part} {
    global running fail left parts started
    if {[gets $chn line] >= 0} { puts $line; return }
    if {![eof $chn]} return
    fconfigure $chn -blocking 1
    if {[catch {close $chn}] || ![file exists $part]} { dict set fail $b 1 }
    dict unset running $chn
    dict incr left $b -1
    if {[dict get $left $b] == 0} {
        set out [file join $runner::build results $b.schematic.tsv]
        file delete $out
        if {[dict exists $fail $b]} {
            puts "signoff: $b FAILED"
        } else {
            set rows {}
            foreach p [dict get $parts $b] { foreach r [runner::read_tsv $p] { lappend rows [dict values $r] } }
            runner::write_results $out $rows
        }
        puts [format "signoff: %s done in %d s" $b [expr {[clock seconds] - [dict get $started $b]}]]
    }
    set ::wake 1
}
while {[llength $tasks] || [dict size $running]} {
    while {[llength $tasks] && [dict size $running] < $slots} {
        lassign [lindex $tasks 0] b part args
        set tasks [lrange $tasks 1 end]
        if {![dict exists $started $b]} { dict set started $b [clock seconds] }
        set chn [open "|[list [info nameofexecutable] [file join $runner::root sim run.tcl] {*}$args] 2>@stderr" r]
        fconfigure $chn -blocking 0 -buffering line
        fileevent $chn readable [list reap $chn $b $part]
        dict set running $chn $b
    }
    vwait ::wake
}
set fail [dict size $fail]
if {!$fail && [catch {exec [info nameofexecutable] [file join $runner::root sim plot_channel.tcl] >@stdout 2>@stderr}]} { incr fail }
exit [expr {$fail ? 1 : 0}]
