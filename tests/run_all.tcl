#!/usr/bin/env tclsh
# make test: make sim, the other sign-off steps (so every test finds what it needs built), every tcltest file under
# tests/, then make check on what this job measured, held against spec/not_met.tsv. Counted:
#   a step: passed if it exits 0, failed otherwise, whatever it printed;
#   a test file: its tcltest counts; a test not run counts failed; a file that crashes or prints no counts is 1 failed;
#   make check: one per spec row, view and corner: PASS is passed, FAIL is failed unless spec/not_met.tsv lists it
#   (then it is "not met", printed under its own heading), a listed line that passes is failed ("met: remove it"),
#   a fault of the list itself is failed, and check.tcl crashing or giving no lines is failed.
# Ends with the line "N passed, N failed".
#   tclsh tests/run_all.tcl ?check?   check: only the last part, make check against the list, on build/results as it is
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set tclsh [info nameofexecutable]
# check.tcl's procs count the spec lines; the runner it sources sets OMP_NUM_THREADS for its own children, which the
# steps below must not inherit from here (they start as make would start them)
set omp [array get ::env OMP_NUM_THREADS]
source [file join $root sim check.tcl]
array unset ::env OMP_NUM_THREADS
array set ::env $omp
set passed 0; set failed 0
set t0 [clock seconds]
# every step's time, for the table CI prints at its end (with the machine's load average when the step ended)
set times {}
set bench_times {}
proc timed {what el verdict} {
    global times
    set la ?
    catch { set fh [open /proc/loadavg]; set la [lindex [read $fh] 0]; close $fh }
    lappend times [list $what $el $verdict $la]
}

# make sim first: test_va_model and test_cace take the transistor figures at tt from build/results when they are newer
# than the schematics, so running the benches once here saves running them again inside those tests (CI, 2 cores)
proc step {step args} {
    global passed failed
    set s [clock seconds]
    set rc [catch {exec make -s $step {*}$args 2>@1} out]
    set el [expr {[clock seconds] - $s}]
    timed "make $step" $el [expr {$rc ? "failed" : "passed"}]
    # make sim's own parts: each bench from its first corner's start to its last one's end (sim/signoff.tcl prints them)
    foreach {- b t} [regexp -all -inline -line {^signoff: (\S+) done in (\d+) s$} $out] { lappend ::bench_times [list $b $t] }
    if {$rc} {
        incr failed
        puts [format "%-34s FAILED (%d s): %s" "make $step" $el [lindex [split [string trim $out] \n] end]]
    } else {
        incr passed
        puts [format "%-34s passed (%d s)" "make $step" $el]
    }
    flush stdout
}
set only_check [expr {[lindex $argv 0] eq "check"}]
if {!$only_check} {
    foreach st {sim layout drc lvs pex faults views} { step $st }

    foreach f [lsort [glob -directory tests test_*.tcl]] {
        set s [clock seconds]
        catch {exec $tclsh $f 2>@1} out
        set el [expr {[clock seconds] - $s}]
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> t p sk fl]} {
            # a test that did not run is a failure: nothing is left out of the count
            set bad [expr {$fl + $sk}]
            incr passed $p; incr failed $bad
            timed [file tail $f] $el [expr {$bad ? "failed" : "passed"}]
            puts [format "%-34s %3d passed %3d failed%s  (%d s)" [file tail $f] $p $bad [expr {$sk ? " ($sk of them not run)" : ""}] $el]
            if {$bad} {
                # each failed test's name, and what it gave against what it should have given
                set next 0
                foreach line [split $out \n] {
                    if {$next || [regexp {^(==== |---- |\+\+\+\+ )} $line]} { puts "    $line" }
                    set next [regexp {^---- (Result was|Result should have been)} $line]
                }
            }
        } else {
            incr failed
            timed [file tail $f] $el crashed
            puts [format "%-34s crashed (%d s): %s" [file tail $f] $el [lindex [split [string trim $out] \n] end]]
        }
        flush stdout
    }

    # CACE's short form of the datasheet (gain, peaking, supply at tt); its full form is make datasheet
    step datasheet DATASHEET_CACE=ci
}

# make check on this job's results: every spec row, per corner and view, is one test
set ctsv [file join $root build check.tsv]
file delete $ctsv
set rc [catch {exec $tclsh sim/check.tcl -out $ctsv 2>@1} out opts]
regsub {\n?child process exited abnormally$} $out {} out
set code [expr {$rc ? [lindex [dict get $opts -errorcode] 2] : 0}]
set lines [expr {[file exists $ctsv] ? [runner::read_tsv $ctsv] : {}}]
if {$code ni {0 1} || ![llength $lines]} {
    incr failed
    puts [format "%-34s FAILED (exit %s, %d lines): %s" "make check" $code [llength $lines] [lindex [split [string trim $out] \n] end]]
}
if {[catch {check::not_met_read [file join $root spec not_met.tsv]} notmet]} {
    incr failed
    puts "check not_met.tsv FAILED: $notmet"
    set notmet {}
}
set n [check::count $lines $notmet [runner::read_tsv [file join $root spec channel_spec.tsv]]]
incr passed [dict get $n passed]; incr failed [dict get $n failed]
puts [join [dict get $n report] \n]

# the figures not yet met, whole, with what this job measured beside the recorded value
set measured [dict create]
foreach l $lines { dict set measured [check::key $l] [list [dict get $l value] [dict get $l verdict]] }
puts "\nnot met (spec/not_met.tsv): value recorded / this job, limit, brief, where measured, reason"
foreach l $notmet {
    set k [check::key $l]
    set now "not measured by make test"
    if {[dict exists $measured $k]} {
        lassign [dict get $measured $k] v verdict
        set now [expr {$v eq "-" ? "missing" : "$v $verdict"}]
    }
    puts [format "  %-18s %-9s %-3s %4s %4s  %9s / %-16s %-9s %-9s %s; %s" [dict get $l id] [dict get $l view] \
              [dict get $l corner] [dict get $l temp] [dict get $l vdd] [dict get $l value] $now [dict get $l limit] \
              [dict get $l brief] [dict get $l measured] [dict get $l reason]]
}
puts "not met: [llength $notmet] lines listed, [dict get $n notmet] of them measured failing by this job"

set total [expr {[clock seconds] - $t0}]
puts "\nstep times (s; load average at the step's end; [runner::nproc] cores seen by this process)"
puts [format "  %-32s %7s  %-7s %s" step time result load]
foreach t [lsort -index 1 -integer -decreasing $times] { puts [format "  %-32s %7d  %-7s %s" {*}$t] }
puts [format "  %-32s %7d" total $total]
if {[llength $bench_times]} {
    puts "make sim by bench (s; first corner started to last corner done; [runner::nproc] (bench, corner) runs at a time)"
    foreach t [lsort -index 1 -integer -decreasing $bench_times] { puts [format "  %-32s %7d" {*}$t] }
}
puts "total time $total s"
puts "$passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
