#!/usr/bin/env tclsh
# make test: make sim, every tcltest file under tests/, then the other sign-off steps. Steps whose content arrives with a
# later issue are PENDING and counted neither passed nor failed. Ends with the line "N passed, N failed".
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set tclsh [info nameofexecutable]
set passed 0; set failed 0; set pending {}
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
proc step {step} {
    global passed failed pending
    set s [clock seconds]
    set rc [catch {exec make -s $step 2>@1} out]
    set el [expr {[clock seconds] - $s}]
    timed "make $step" $el [expr {$rc ? "failed" : "passed"}]
    # make sim's own parts: each bench's corners in sequence (sim/signoff.tcl prints the time of each)
    foreach {- b t} [regexp -all -inline -line {^signoff: (\S+) done in (\d+) s$} $out] { lappend ::bench_times [list $b $t] }
    if {[string match "*PENDING - nothing to run yet*" $out]} {
        lappend pending $step
        puts [format "%-34s PENDING: %s" "make $step" [string trim [lindex [split [string trim $out] \n] end]]]
    } elseif {$rc} {
        incr failed
        puts [format "%-34s FAILED (%d s): %s" "make $step" $el [lindex [split [string trim $out] \n] end]]
    } else {
        incr passed
        puts [format "%-34s passed (%d s)" "make $step" $el]
    }
    flush stdout
}
step sim

foreach f [lsort [glob -directory tests test_*.tcl]] {
    set s [clock seconds]
    catch {exec $tclsh $f 2>@1} out
    set el [expr {[clock seconds] - $s}]
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> t p sk fl]} {
        incr passed $p; incr failed $fl
        timed [file tail $f] $el [expr {$fl ? "failed" : "passed"}]
        puts [format "%-34s %3d passed %3d failed %3d skipped  (%d s)" [file tail $f] $p $fl $sk $el]
        if {$fl} {
            foreach line [split $out \n] { if {[regexp {^(==== |---- )} $line]} { puts "    $line" } }
        }
    } else {
        incr failed
        timed [file tail $f] $el crashed
        puts [format "%-34s crashed (%d s): %s" [file tail $f] $el [lindex [split [string trim $out] \n] end]]
    }
}

# the other sign-off steps as make targets
foreach st {layout drc lvs pex faults views datasheet} { step $st }
# every spec row, per corner and view, is one test; rows whose bench a later issue writes are pending
catch {exec [info nameofexecutable] sim/check.tcl -pending-unregistered 1 2>@1} out
set rows {}
foreach line [split $out \n] {
    if {[regexp {^(\S+)\s+(schematic|extracted|layout)\s+(\S+)\s+\S+\s+\S+\s+\S+\s+.*\s(PASS|FAIL|PENDING)\s} $line -> id view corner verdict]} {
        dict lappend rows "$id $view" "$corner:$verdict"
    }
}
dict for {row vs} $rows {
    set p [llength [lsearch -all $vs *:PASS]]; set f [llength [lsearch -all $vs *:FAIL]]; set n [llength [lsearch -all $vs *:PENDING]]
    incr passed $p; incr failed $f
    if {$n} { lappend pending "check $row" }
    puts [format "%-34s %s" "check $row" [join $vs " "]]
}
puts "pending (not counted): [expr {[llength $pending] ? [join $pending {, }] : {none}}]"
set total [expr {[clock seconds] - $t0}]
puts "\nstep times (s; load average at the step's end; [exec nproc] cores seen by this process)"
puts [format "  %-32s %7s  %-7s %s" step time result load]
foreach t [lsort -index 1 -integer -decreasing $times] { puts [format "  %-32s %7d  %-7s %s" {*}$t] }
puts [format "  %-32s %7d" total $total]
if {[llength $bench_times]} {
    puts "make sim by bench (s; each bench's corners one after another, [exec nproc] benches at a time)"
    foreach t [lsort -index 1 -integer -decreasing $bench_times] { puts [format "  %-32s %7d" {*}$t] }
}
puts "total time $total s"
puts "$passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
