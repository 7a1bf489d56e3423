# make datasheet (sim/datasheet.tcl): the document is written whatever failed, and the run exits 1 when a bench, CACE
# or a plot fails; -cace ci or full without CACE is an error; -cace auto without CACE takes the runner's figures and
# says so. Each run is in a copy of the design (tests/plant.tcl, with cace/) holding make sim's results
# (build/results, the tt waveforms of peaking_codes); CACE, where a copy has it, is this tree's build/venv. The
# failures are planted in the copies (tests/cases/datasheet_plant_*.patch: the copy's bench, plot maker or spec
# edited). Needs make sim's results: without them the copies fail, they are not set aside.
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set tclsh [info nameofexecutable]
source [file join $root tests plant.tcl]
set t_start [clock milliseconds]

# a copy under build/tests/datasheet/NAME with make sim's results; venv 1: CACE installed there (this tree's)
proc ds_copy {name venv} {
    global root
    set copy [plant::copy [file join $root build tests datasheet $name]]
    file copy [file join $root cace] [file join $copy cace]
    file mkdir [file join $copy build results] [file join $copy build sim peaking_codes] [file join $copy doc]
    foreach f [glob -nocomplain -directory [file join $root build results] *.tsv] { file copy $f [file join $copy build results] }
    set wave [file join $root build sim peaking_codes schematic_tt_27_1.80_s1]
    if {[file isdirectory $wave]} { file copy $wave [file join $copy build sim peaking_codes] }
    if {$venv} { file link -symbolic [file join $copy build venv] [file join $root build venv] }
    return $copy
}
# runs the copy's datasheet; returns {exit-code output}
proc ds_run {copy mode} {
    global tclsh
    set rc [catch {exec $tclsh [file join $copy sim datasheet.tcl] -cace $mode -doc [file join $copy doc datasheet.md] 2>@1} out]
    regsub {\n?child process exited abnormally$} $out {} out
    return [list [expr {$rc ? 1 : 0}] $out]
}
proc doc_of {copy} { faults::readfile [file join $copy doc datasheet.md] }

set plain [ds_copy plain 0]

test results-present {make sim's results are here for the copies (every datasheet bench, the tt waveforms)} -body {
    set miss {}
    foreach b {charge_response peaking_codes time_walk enc_noise supply_op feedback_resistance dac_linearity linearity scurve_noise} {
        if {![file exists [file join $root build results $b.schematic.tsv]]} { lappend miss $b }
    }
    if {![file exists [file join $root build sim peaking_codes schematic_tt_27_1.80_s1 pulse_code0]]} { lappend miss waveforms }
    set miss
} -result {}

test off-passes {-cace off with every bench's results and working plot makers: exit 0, the document written, no failure} -body {
    lassign [ds_run $plain off] rc out
    list $rc [regexp {datasheet\.md written \(off\)} $out] [regexp {FAILED} $out] [string match "*CACE did not run (-cace off)*" [doc_of $plain]]
} -result {0 1 0 1}

test auto-without-cace {-cace auto without CACE: the runner's figures, said on stdout and in the document; exit 0} -body {
    lassign [ds_run $plain auto] rc out
    set say "-cace auto: CACE is not installed (build/venv/bin/cace), the runner's figures only"
    list $rc [string match "*$say*" $out] [string match "*CACE did not run ($say)*" [doc_of $plain]]
} -result {0 1 1}

test ci-full-without-cace {-cace ci and -cace full without CACE are errors: one line, exit 1} -body {
    set got {}
    foreach m {ci full} {
        lassign [ds_run $plain $m] rc out
        lappend got $rc [regexp "^datasheet: -cace $m: CACE is not installed" $out] [llength [split [string trim $out] \n]]
    }
    set got
} -result {1 1 1 1 1 1}

# planted failures (tests/cases/datasheet_plant_NAME.patch), each in its own copy: the -cace mode, the results taken
# out of the copy so that the datasheet runs their bench, and what it must say; it exits 1 and still writes the document
set plants {
    bench {off {feedback_resistance.schematic.tsv} {FAILED: runner: feedback_resistance: run.tcl: xschem netlist error.*no_such_channel}}
    plot  {off {} {FAILED: noise plots: .*terminal}}
    cace  {ci {} {FAILED: CACE run \S+: exit 2 \(a parameter failed its limits\): current_tt supply_current Fail}}
}
dict for {name how} $plants {
    lassign $how mode remove expect
    test datasheet-plant-$name "planted datasheet_plant_$name.patch: make datasheet -cace $mode exits 1 and names the failure" -body {
        set copy [ds_copy plant_$name [expr {$mode ne "off"}]]
        plant::apply $copy tests/cases/datasheet_plant_$name.patch
        foreach r $remove { file delete [file join $copy build results $r] }
        set t0 [clock milliseconds]
        lassign [ds_run $copy $mode] rc out
        puts [format "  %s: %.0f s: %s" $name [expr {([clock milliseconds] - $t0) / 1000.0}] [lindex [split [string trim $out] \n] end]]
        list $rc [regexp -- $expect $out] [regexp -line {^datasheet: \d+ failed: } $out] [regexp -- $expect [doc_of $copy]]
    } -result {1 1 1 1}
}

puts [format "test_datasheet: %.1f s" [expr {([clock milliseconds] - $t_start) / 1000.0}]]
cleanupTests
