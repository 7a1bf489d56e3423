# The runner: a good bench gives its figures at every CI corner; each planted bad input gives one clear line,
# a non-zero exit and no figures.
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set tclsh [info nameofexecutable]
set reg [file join $root tests cases benches.tsv]
set out [file join $root build tests runner]
file mkdir $out

# the benches of the tests that a failed figure is counted (a garbled RESULT line, a missing case)
set count_reg [file join $root tests cases count_benches.tsv]

# runs sim/run.tcl; returns {exitcode last-stderr-line results-file-exists}
proc run {name args} { run_with $::reg $name {*}$args }
proc run_with {registry name args} {
    global tclsh root out
    set res [file join $out $name.tsv]
    file delete -force $res
    set rc [catch {exec $tclsh [file join $root sim run.tcl] -registry $registry -out $res {*}$args 2>@1} log]
    set lines {}
    foreach l [split $log \n] { if {[string match run.tcl:* $l]} { lappend lines $l } }
    return [list [expr {$rc ? 1 : 0}] [join $lines " | "] [file exists $res]]
}

proc one_line {msg} { expr {[llength [split $msg |]] == 1} }

test good-bench {the divider gives 0.5 V with corner, temperature, supply and seed filled at all three CI corners} -body {
    lassign [run good -bench good_divider -seed 7] rc msg exists
    source [file join $root sim runner.tcl]
    set rows [runner::read_tsv [file join $out good.tsv]]
    set seen {}
    foreach r $rows {
        switch [dict get $r quantity] {
            vb   { if {abs([dict get $r value] - 0.5) > 1e-6} { return "vb [dict get $r value]" } }
            seed { if {[dict get $r value] != 7} { return "seed not filled" } }
            temp { if {[dict get $r value] != [dict get $r temp]} { return "temp placeholder wrong" } }
            supply { if {abs([dict get $r value] - [dict get $r vdd]) > 1e-9} { return "supply [dict get $r value] at vdd [dict get $r vdd]: the bench's default won" } }
        }
        lappend seen [dict get $r corner]/[dict get $r temp]/[dict get $r vdd]
    }
    list $rc $exists [lsort -unique $seen]
} -result {0 1 {ff_ll/85/1.89 ss_hh/-40/1.71 tt/27/1.80}}

test unknown-corner {an unknown corner is refused before anything runs} -body {
    lassign [run c -bench good_divider -corner xx -temp 27 -vdd 1.8] rc msg exists
    list $rc [string match "*unknown corner 'xx'*" $msg] [one_line $msg] $exists
} -result {1 1 1 0}

test unknown-bench {an unknown bench is refused} -body {
    lassign [run b -bench no_such_bench] rc msg exists
    list $rc [string match "*unknown bench 'no_such_bench'*" $msg] [one_line $msg] $exists
} -result {1 1 1 0}

test pdk-missing {a missing kit is named} -body {
    set keep $::env(PDK_ROOT)
    set ::env(PDK_ROOT) /nonexistent/pdk
    lassign [run p -bench good_divider] rc msg exists
    set ::env(PDK_ROOT) $keep
    list $rc [string match "*PDK missing*" $msg] [one_line $msg] $exists
} -result {1 1 1 0}

test xschem-error {a schematic with a missing symbol stops at the netlist} -body {
    lassign [run x -bench missing_symbol] rc msg exists
    list $rc [string match "*xschem netlist error*no_such_block*" $msg] [one_line $msg] $exists
} -result {1 1 1 0}

test ngspice-error {an unknown device model is an ngspice error even if ngspice exits 0} -body {
    lassign [run e -bench ngspice_error -corner tt -temp 27 -vdd 1.8] rc msg exists
    list $rc [string match "*ngspice error*no_such_device*" $msg] [one_line $msg] $exists
} -result {1 1 1 0}

test non-convergence {an operating point that does not exist is reported as non-convergence} -body {
    lassign [run n -bench nonconvergence -corner tt -temp 27 -vdd 1.8] rc msg exists
    list $rc [string match "*did not converge*" $msg] [one_line $msg] $exists
} -result {1 1 1 0}

test missing-measurement {a promised figure that the bench does not print is named} -body {
    lassign [run m -bench missing_measurement -corner tt -temp 27 -vdd 1.8] rc msg exists
    list $rc [string match "*measurement 'vdiv_gain' missing*" $msg] [one_line $msg] $exists
} -result {1 1 1 0}

test garbled-result {a RESULT line that is not one figure (its unit lost) stops the runner: one line, exit 1, no figures} -body {
    lassign [run_with $count_reg g -bench garbled_result -corner tt -temp 27 -vdd 1.8] rc msg exists
    list $rc [string match "*unparsable RESULT line in garbled_result: 'RESULT vb_half 0.25'*" $msg] [one_line $msg] $exists
} -result {1 1 1 0}

test missing-case {a figure promised per case (vcase:lo|hi) whose second run lacks one case: the other case does not stand in for it} -body {
    lassign [run_with $count_reg mc -bench missing_case -corner tt -temp 27 -vdd 1.8] rc msg exists
    list $rc [string match "*measurement 'vcase:hi' missing from missing_case output (run 1)*" $msg] [one_line $msg] $exists
} -result {1 1 1 0}

test per-case-promise {a figure promised per case (vcase:lo, vcase:mid) is checked per case: vcase:mid missing fails though vcase:lo and vcase:hi exist; one run of vcase:lo|hi, both printed, passes} -body {
    lassign [run_with $count_reg pc -bench per_case -corner tt -temp 27 -vdd 1.8] rc msg exists
    lassign [run_with $count_reg ac -bench all_cases -corner tt -temp 27 -vdd 1.8] rc2 msg2 exists2
    list $rc [string match "*measurement 'vcase:mid' missing from per_case output (run 0)*" $msg] [one_line $msg] $exists $rc2 $exists2
} -result {1 1 1 0 0 1}

test parse-result-lines {each RESULT line is one figure: a field missing, a field more, a run that is not a number stop the parse; a line that only starts with RESULT is no RESULT line} -body {
    source [file join $root sim runner.tcl]
    set got {}
    foreach log {"RESULT vb 0.5" "RESULT vb 0.5 0.6 V 0" "RESULT vb 0.5 V x" "RESULT vb 0.5 V 0\nRESULTS follow"} {
        lappend got [catch {runner::parse_log b $log vb 1} m]
    }
    lappend got [catch {runner::session_results "ngspice 4 -> echo RESULT vb\nRESULT vb"}]
    set got
} -result {1 1 1 0 1}

test promise-cases {q:a|b promises q:a and q:b; q and q:a as they are} -body {
    source [file join $root sim runner.tcl]
    list [runner::promises {vb q:a|b rf:x:lo|hi}] [catch {runner::promises {q:a||b}}]
} -result {{vb q:a q:b rf:x:lo rf:x:hi} 1}

test stale-results-removed {a failed run leaves no earlier figures behind} -body {
    set res [file join $out stale.tsv]
    set fh [open $res w]; puts $fh "old"; close $fh
    catch {exec $tclsh [file join $root sim run.tcl] -registry $reg -out $res -bench nonconvergence -corner tt -temp 27 -vdd 1.8 2>@1}
    file exists $res
} -result 0

test parse-no-trust-exit-code {an error line fails the parse even with every figure present} -body {
    source [file join $root sim runner.tcl]
    catch {runner::parse_log b "Error: unknown subckt: x1\nRESULT vb 0.5 V" vb 1} msg
    set msg
} -match glob -result "ngspice error in b:*"

test parse-nan {a NaN figure is refused} -body {
    source [file join $root sim runner.tcl]
    catch {runner::parse_log b "RESULT vb nan V" vb 1} msg
    set msg
} -match glob -result "*no number*"

test parse-mc-runs {a Monte Carlo bench must report every run} -body {
    source [file join $root sim runner.tcl]
    catch {runner::parse_log b "RESULT vb 0.5 V 0\nRESULT vb 0.5 V 2" vb 3} msg
    set msg
} -match glob -result "*missing*(run 1)"

test derive-op-sane {a run whose input node sits outside the rails is refused before any figure is derived} -body {
    source [file join $root sim runner.tcl]
    list [catch {derive::apply any_bench {{op_vin 6.02 V 0} {vb 0.5 V 0}}} msg] [string match "*not physical*" $msg] \
        [llength [derive::apply any_bench {{op_vin 0.63 V 0} {vb 0.5 V 0}}]]
} -result {1 1 2}

test deck-full-placeholder {__FULL__ is 1 in a full-mode deck and 0 otherwise (a bench's long form)} -body {
    source [file join $root sim runner.tcl]
    set f [file join $::out full_placeholder.spice]
    set fh [open $f w]; puts $fh "title\n.control\nlet trec = 3e-6 + __FULL__ * 3e-6\n.endc\n.end"; close $fh
    set o [runner::defaults]
    list [regexp {__FULL__ \* 3e-6} [runner::deck $f $o]] [regexp {3e-6 \+ 0 \*} [runner::deck $f $o]] \
         [regexp {3e-6 \+ 1 \*} [runner::deck $f [dict replace $o mode full]]]
} -result {0 1 1}

proc lin_rows {fn} {
    set rows {}
    foreach q {1 2 4 8 16 32 64} {
        lappend rows [list lin_q:q$q $q fC 0] [list lin_preamp:q$q [expr {7.0 * $q}] mV 0] [list lin_booster:q$q [apply $fn $q] mV 0]
    }
    return $rows
}
test derive-linearity {linear range and saturation found where a stage compresses or expands; a linear stage is not_reached} -body {
    source [file join $root sim runner.tcl]
    # booster clips at 500 mV (50 mV/fC): leaves +-5 % between 8 and 16 fC, saturated from 16 fC
    set d [derive::linearity [lin_rows {q {expr {min(50.0 * $q, 500.0)}}}]]
    set f [dict create]; foreach r $d { dict set f [lindex $r 0] [lindex $r 1] }
    # an expanding stage (square law) leaves its linear range too
    set e [derive::linearity [lin_rows {q {expr {50.0 * $q * (1 + 0.02 * $q)}}}]]
    set g [dict create]; foreach r $e { dict set g [lindex $r 0] [lindex $r 1] }
    list [dict get $f linear_range_preamp:not_reached] [dict get $f saturation_charge_preamp:not_reached] \
        [expr {[dict get $f linear_range_booster] > 8 && [dict get $f linear_range_booster] < 16}] \
        [dict get $f saturation_charge_booster] [expr {[dict get $g linear_range_booster] < 5}]
} -result {64 64 1 16 1}

test derive-feedback {both feedback settings are reported as feedback_values; a missing setting is an error} -body {
    source [file join $root sim runner.tcl]
    set d [derive::feedback_resistance {{rf_kohm:rf0 49.8 kOhm 0} {rf_kohm:rf1 25.1 kOhm 0}}]
    list $d [catch {derive::feedback_resistance {{rf_kohm:rf0 49.8 kOhm 0}}}]
} -result {{{feedback_values:rf50k 49.8 kOhm} {feedback_values:rf25k 25.1 kOhm}} 1}

proc mc_draws {name seed} {
    global root
    run $name -bench mismatch_seed -seed $seed
    lmap r [runner::read_tsv [file join $::out $name.tsv]] {list [dict get $r corner] [dict get $r run] [dict get $r value]}
}

test mc-seed-reproducible {a fixed-seed mismatch Monte Carlo (tt_mm) repeats to the last digit; another seed differs} -body {
    source [file join $root sim runner.tcl]
    set a [mc_draws mca 5]
    set b [mc_draws mcb 5]
    set c [mc_draws mcc 6]
    set vals [lmap x $a {lindex $x 2}]
    list [llength $a] [lindex $a 0 0] [expr {$a eq $b}] [expr {$a ne $c}] [llength [lsort -unique $vals]]
} -result {3 tt_mm 1 1 3}


# two runs of one bench at once share its netlist folder (test_noise starts two trnoise_static runs): each must read
# a whole netlist. Without the private netlist folder, one run's delete-and-rewrite cut the other's file (CI, 2 cores).
test netlist-concurrent {four concurrent netlists of one bench into one folder each return the whole netlist} -body {
    set dir [file join $out concurrent]
    file delete -force $dir
    set sch [file join $root tests cases tb_good_divider.sch]
    set script "source [list [file join $root sim runner.tcl]]; for {set i 0} {\$i < 5} {incr i} { set f \[runner::netlist [list $sch] [list $dir]\]; set fh \[open \$f\]; set t \[read \$fh\]; close \$fh; if {!\[regexp {\\n\\.end\\s*\$} \$t\]} { puts CUT; exit 1 } }; puts OK"
    set chs {}
    foreach k {1 2 3 4} { lappend chs [open "|[list $tclsh << $script] 2>@1" r] }
    set res {}
    foreach ch $chs { lappend res [string trim [read $ch]]; catch {close $ch} }
    set res
} -result {OK OK OK OK}

# one thread a ngspice run: ngspice here sets its own OpenMP thread count (2) unless .spiceinit says
# `set num_threads=1`; OMP_NUM_THREADS does not cap it. The bench reads its own process's count from /proc.
proc thread_count {} {
    set job [runner::prepare thread_count corner tt temp 27 vdd 1.80]
    foreach r [runner::run_job $job] { if {[lindex $r 7] eq "ngspice_threads"} { return [lindex $r 8] } }
    return missing
}
test one-thread-batch {a deck the runner starts runs one thread; with the num_threads line removed (planted) it runs 2} -body {
    source [file join $root sim runner.tcl]
    set ::env(BEAMTRIM_BENCHES) $reg
    set good [thread_count]
    # planted: the runner's .spiceinit without its num_threads line
    rename runner::spiceinit_text runner::spiceinit_text_kept
    proc runner::spiceinit_text {} { regsub -line {^set num_threads=1$} [runner::spiceinit_text_kept] {} }
    set planted [thread_count]
    rename runner::spiceinit_text {}
    rename runner::spiceinit_text_kept runner::spiceinit_text
    unset ::env(BEAMTRIM_BENCHES)
    list $good [expr {$planted > 1}]
} -result {1 1}

test one-thread-session {a kept-loaded ngspice (the trim search) runs one thread after its first op} -body {
    source [file join $root sim runner.tcl]
    set ::env(BEAMTRIM_BENCHES) $reg
    set job [runner::prepare thread_count corner tt temp 27 vdd 1.80]
    unset ::env(BEAMTRIM_BENCHES)
    set ch [runner::session_open [dict get $job deck]]
    runner::session_cmd $ch "op"
    set fh [open /proc/[pid $ch]/status]; set st [read $fh]; close $fh
    runner::session_close $ch
    regexp -line {^Threads:\s+(\d+)} $st -> n
    set n
} -result 1

test one-thread-everywhere {every .spiceinit the project writes is the runner's: views, CACE, and no copy of the kit's alone} -body {
    source [file join $root sim runner.tcl]
    set bad {}
    foreach f [concat [glob -directory [file join $root sim] *.tcl] [glob -directory [file join $root views] *.tcl] \
                   [glob -directory [file join $root cace] *.tcl] [glob -directory [file join $root verify] *.tcl] \
                   [glob -directory [file join $root tests] *.tcl] [glob -directory [file join $root analysis] *.tcl]] {
        set fh [open $f]; set t [read $fh]; close $fh
        if {[regexp {ngspice spini[t]\]?\s*\[?file join[^\n]*\.spiceinit} $t] || [regexp {file copy[^\n]*spini[t]} $t]} { lappend bad [file tail $f] }
    }
    set fh [open [file join $root cace channel.yaml]]; set y [read $fh]; close $fh
    set ntool [regexp -all {\n      ngspice:\n} $y]
    set nini [regexp -all {\n        spiceinit_path: build/cace/spiceinit\n} $y]
    list $bad [expr {$ntool > 0 && $ntool == $nini}] [string match "*\nset num_threads=1\n*" [runner::spiceinit_text]]
} -result {{} 1 1}

cleanupTests
