#!/usr/bin/env tclsh
# make datasheet (issue 9): the channel's figures by CACE when it is installed (build/venv), else by the Tcl
# runner, then doc/datasheet.md (generated) and its plots in build/plots (gnuplot pngcairo, from Tcl).
#   tclsh sim/datasheet.tcl ?-cace auto|ci|full|off? ?-jobs N? ?-doc FILE?
#   -cace full: the full datasheet cace/channel.yaml (every parameter at its spec corners, the mismatch Monte Carlo,
#         DRC and LVS: long); -cace ci: its short form build/cace/channel_ci.yaml (gain, peaking, supply current at
#         tt/27/1.80; a run newer than the schematics, e.g. tests/test_cace.tcl's, is reused; make test uses it);
#         either one without CACE installed is an error. -cace auto (default): full when CACE is installed, else the
#         runner's figures (off), said on stdout and in the document.
#   -cace off: the runner runs each datasheet bench whose build/results file is missing.
# The spec table is sim/check.tcl's (value per corner and view, limit, brief figure, margin); the extracted view
# shows "not run" where build/results/*.extracted.tsv has no figure. The document is written whatever failed; exit 1
# when a bench failed, CACE failed (its exit code: an error, or a parameter out of its limits), a plot maker failed
# or left no plot, or make check could not run; each is named on stdout and in the document's notes.
source [file join [file dirname [info script]] runner.tcl]
source [file join $runner::root cace cace.tcl]
source [file join $runner::root views lef.tcl]

namespace eval ::ds {
    variable root $::runner::root
    variable build $::runner::build
    variable o [dict create -cace auto -jobs 2 -doc [file join $::runner::root doc datasheet.md]]
    variable benches {charge_response peaking_codes time_walk enc_noise supply_op feedback_resistance dac_linearity linearity scurve_noise}
    variable notes {}
    variable failures {}
}

proc ::ds::note {s} { variable notes; lappend notes $s; puts "datasheet: $s" }
# a failure is noted and makes the run exit 1 once the document is written
proc ::ds::failure {s} { variable failures; lappend failures $s; note "FAILED: $s" }

proc ::ds::newest_input {} {
    variable root
    set files [concat [glob -directory [file join $root xschem] *.sch] [glob -directory [file join $root xschem benches] *.sch] \
                   [glob -directory [file join $root cace scripts] *.py] [glob -directory [file join $root views] *.sch] \
                   [list [file join $root sim op_checked.ngs] [file join $root spec channel_spec.tsv] [file join $root cace gen.tcl]]]
    tcl::mathfunc::max {*}[lmap f $files {file mtime $f}]
}

# a CACE run holds the CI form's figures: gain, peaking error and supply current at tt, each with a value
proc ::ds::ci_complete {figs} {
    foreach {p r} {gain_tt gain peaking_tt peaking_error current_tt supply_current} {
        if {![dict exists $figs $p $r] || [dict get $figs $p $r max] eq ""} { return 0 }
    }
    return 1
}

# --- figures: CACE or the runner ----------------------------------------------------------------------------
proc ::ds::figures {} {
    variable o
    variable root
    variable build
    variable benches
    set asked [dict get $o -cace]
    if {$asked ni {auto ci full off}} { error "-cace is auto, ci, full or off, not '$asked'" }
    set mode $asked
    set why ""
    if {$mode eq "auto"} {
        set mode [expr {[cace::available] ? "full" : "off"}]
        set why [expr {$mode eq "full" ? "-cace auto: CACE is installed, its full datasheet" : "-cace auto: CACE is not installed (build/venv/bin/cace), the runner's figures only"}]
        note $why
    }
    if {$mode ne "off" && ![cace::available]} { error "-cace $mode: CACE is not installed (build/venv/bin/cace; make setup installs it)" }
    if {$why eq ""} { set why "-cace $asked" }
    set ret [dict create mode $mode run "" yaml "" why $why]
    if {$mode eq "off"} {
        foreach b $benches {
            if {[file exists [file join $build results $b.schematic.tsv]]} continue
            note "runner: $b (no results yet)"
            set rc [catch {exec [info nameofexecutable] [file join $root sim run.tcl] -bench $b 2>@1} out]
            puts $out
            if {$rc} {
                set last [lsearch -inline -all [split $out \n] run.tcl:*]
                failure "runner: $b: [expr {[llength $last] ? [lindex $last end] : [lindex [split [string trim $out] \n] end]}]"
            }
        }
        return $ret
    }
    cacegen::main {}
    set yaml [expr {$mode eq "ci" ? [file join $build cace channel_ci.yaml] : [file join $root cace channel.yaml]}]
    set run ""
    if {$mode eq "ci"} {
        # a CI-form run newer than every input (tests/test_cace.tcl made one) is the same figures again
        set cand [cace::latest [newest_input]]
        if {$cand ne "" && [file exists [file join $cand exit_code]] && [ci_complete [cace::figures $cand $yaml]]} {
            set run $cand; note "CACE: reusing [file tail $run] (CI form)"
        }
    }
    # a full run newer than every input (and the layout) is reused: build/cace/full_run.txt names its two runs
    set mark [file join $build cace full_run.txt]
    if {$mode eq "full" && [file exists $mark]} {
        set lay [file join $build layout_channel channel.mag]
        set need [expr {max([newest_input], [file exists $lay] ? [file mtime $lay] : 0)}]
        set fh [open $mark r]; lassign [read $fh] r1 r2; close $fh
        if {[file mtime $mark] >= $need && [file exists [file join $r1 exit_code]] && [file exists [file join $r2 exit_code]]} {
            set run $r1; dict set ret prun $r2
            note "CACE: reusing [file tail $r1] and [file tail $r2] (full datasheet, newer than every input)"
        }
    }
    if {$run eq ""} {
        set t0 [clock seconds]
        note "CACE: running [file tail $yaml] ([expr {$mode eq {ci} ? {CI form} : {full datasheet}}], -j [dict get $o -jobs])"
        if {$mode eq "ci"} {
            set run [cace::run $yaml {} [dict get $o -jobs]]
        } else {
            # the benches on the schematic, then the physical checks (CACE runs them only from the layout)
            set run [cace::run $yaml {} [dict get $o -jobs] "" schematic]
            set prun [cace::run $yaml {drc_magic drc_klayout lvs} [dict get $o -jobs] "" layout]
            dict set ret prun $prun
            set fh [open $mark w]; puts $fh [list $run $prun]; close $fh
        }
        note "CACE: [file tail $run] in [expr {[clock seconds] - $t0}] s"
    }
    # CACE's verdict is its exit code, kept with the run (a reused run's too)
    foreach r [concat [list $run] [expr {[dict exists $ret prun] ? [list [dict get $ret prun]] : {}}]] {
        set v [cace::verdict $r $yaml]
        if {$v ne ""} { failure $v }
    }
    set rows [cace::rows $run $yaml]
    if {[dict exists $ret prun]} {
        set rows [lmap r $rows {expr {[lindex $r 0] in {cace_drc_magic cace_drc_klayout cace_lvs} ? [continue] : $r}}]
        lappend rows {*}[lmap r [cace::rows [dict get $ret prun] $yaml] {expr {[lindex $r 0] in {cace_drc_magic cace_drc_klayout cace_lvs} ? $r : [continue]}}]
    }
    runner::write_results [file join $build cace results.tsv] $rows
    dict set ret run $run
    dict set ret yaml $yaml
    return $ret
}

# --- plots ------------------------------------------------------------------------------------------------------
# what a failed child printed, in one line: the error message above a Tcl trace, else its last line; a child of
# the child that failed (gnuplot) is named by the last line it printed
proc ::ds::why {m} {
    set lines [lmap l [split [string trim [regsub {\n?child process exited abnormally$} $m {}]] \n] {expr {[string trim $l] eq "" ? [continue] : $l}}]
    set at [lsearch -regexp $lines {^\s+while executing}]
    if {$at < 0} { return [string trim [lindex $lines end]] }
    set msg [string trim [lindex $lines $at-1]]
    if {$msg eq "child process exited abnormally" && $at > 1} { set msg "[string trim [lindex $lines $at-2]] ($msg)" }
    return $msg
}

# One plot maker: a failure, or a plot it should have drawn and did not (missing or older than this run), is a
# failure of the datasheet.
proc ::ds::plot_with {what pngs args} {
    set t0 [clock seconds]
    if {[catch {exec {*}$args 2>@1} m]} { failure "$what: [why $m]"; return }
    foreach p $pngs {
        if {![file exists $p] || [file mtime $p] < $t0} { failure "$what: [file tail $p] not written" }
    }
}

# The flow's own plot makers, each given what it needs; a plot whose data are missing is not drawn (the plot list
# says "not run"), a plot maker that fails is a failure.
proc ::ds::plots {} {
    variable root
    variable build
    set tcl [info nameofexecutable]
    set plots [file join $build plots]
    file mkdir $plots
    if {[file exists [file join $build results peaking_codes.schematic.tsv]] && [file exists [file join $build results time_walk.schematic.tsv]] &&
        [file exists [file join $build results linearity.schematic.tsv]]} {
        plot_with "pulse/walk plots" [lmap n {channel_pulse_shapes channel_time_walk channel_linearity} {file join $plots $n.png}] \
            $tcl [file join $root sim plot_channel.tcl]
    }
    if {[file exists [file join $build results enc_noise.schematic.tsv]]} {
        set want [list [file join $plots enc_vs_peaking.png]]
        if {[file exists [file join $build results scurve_noise.schematic.tsv]]} { lappend want [file join $plots scurves.png] }
        plot_with "noise plots" $want $tcl [file join $root sim noise.tcl] plots
    }
    # DNL: sim/dac_linearity.tcl on a copy of the results (it rewrites the files it reads)
    set dd [file join $build datasheet dac]
    file delete -force $dd; file mkdir $dd
    set want {}
    foreach b {dac_linearity dac_linearity_mc} {
        set f [file join $build results $b.schematic.tsv]
        if {[file exists $f]} { file copy $f $dd; lappend want [file join $plots $b.png] }
    }
    if {[llength $want]} { plot_with "DNL plot" $want $tcl [file join $root sim dac_linearity.tcl] -results $dd -plots $plots }
    # the layout picture comes with make layout (verify/render.tcl)
}

# --- document ---------------------------------------------------------------------------------------------------
proc ::ds::fmt {v} { expr {[string is double -strict $v] ? [format %.4g $v] : $v} }

proc ::ds::spec_table {} {
    variable root
    variable build
    set out [file join $build datasheet check.tsv]
    file mkdir [file dirname $out]
    file delete $out
    # check.tcl exits 1 when a line FAILs (the table shows it); 2, or no table, is a check that could not run
    set rc [catch {exec [info nameofexecutable] [file join $root sim check.tcl] -out $out 2>@1} m opts]
    set code [expr {$rc && [lindex [dict get $opts -errorcode] 0] eq "CHILDSTATUS" ? [lindex [dict get $opts -errorcode] 2] : $rc}]
    if {$code ni {0 1} || ![file exists $out]} {
        failure "make check: exit $code: [lindex [split [string trim $m] \n] end]"
        return "make check did not run: no table."
    }
    set lines [runner::read_tsv $out]
    set spec [runner::read_tsv [file join $root spec channel_spec.tsv]]
    set md {}
    lappend md "| row | quantity | brief | limit | unit | corner | schematic (margin) | extracted (margin) |" "|---|---|---|---|---|---|---|---|"
    foreach row $spec {
        set id [dict get $row id]
        set cs {}
        foreach l $lines { if {[dict get $l id] eq $id} { dict set cs "[dict get $l corner] [dict get $l temp] [dict get $l vdd]" [dict get $l view] $l } }
        set first 1
        dict for {c views} $cs {
            set cells {}
            foreach v {schematic extracted layout} {
                if {![dict exists $views $v]} { lappend cells [expr {$v eq "layout" ? "" : "-"}]; continue }
                set l [dict get $views $v]
                if {[string match "*missing: no measurement*" [dict get $l note]]} { lappend cells "not run"; continue }
                lappend cells "[fmt [dict get $l value]] ([fmt [dict get $l margin]]) [expr {[dict get $l verdict] eq {PASS} ? {} : {**FAIL**}}]"
            }
            lassign $cells sc ex la
            if {$la ne ""} { set sc $la; set ex "-" }
            set brief [cacegen::limits_text [dict get $row brief_min] [dict get $row brief_max]]
            set lim [cacegen::limits_text [dict get $row limit_min] [dict get $row limit_max]]
            lappend md [expr {$first ? "| $id | [dict get $row quantity] | $brief | $lim | [dict get $row unit] | $c | $sc | $ex |" : "| | | | | | $c | $sc | $ex |"}]
            set first 0
        }
    }
    return [join $md \n]
}
proc ::cacegen::limits_text {lo hi} {
    if {$lo ne "" && $hi ne ""} { return "$lo..$hi" }
    if {$lo ne ""} { return ">= $lo" }
    if {$hi ne ""} { return "<= $hi" }
    return "-"
}

# which results the table rests on, and whether they are older than the schematics they were measured on
proc ::ds::freshness {} {
    variable build
    variable root
    set sch [tcl::mathfunc::max {*}[lmap f [glob -directory [file join $root xschem] *.sch] {file mtime $f}]]
    set md [list "| results file | written | state |" "|---|---|---|"]
    foreach f [lsort [glob -nocomplain -directory [file join $build results] *.schematic.tsv *.extracted.tsv]] {
        set st [expr {[file mtime $f] >= $sch ? "current" : "older than the channel schematics: run make sim"}]
        lappend md "| [file tail $f] | [clock format [file mtime $f] -format {%Y-%m-%d %H:%M} -gmt 1] | $st |"
    }
    return [join $md \n]
}

proc ::ds::pins {} {
    set desc {IN {detector input, virtual ground of the preamp} CAL {calibration: a step through the 52 fF injection capacitor}
        IREF {bias reference, 10 uA into the pin} RF25 {feedback: high = 25 kOhm, low = 50 kOhm} S0 {filter code bit 0}
        S1 {filter code bit 1} S2 {filter code bit 2} AP {booster output +; threshold DAC current sinks here raise the threshold}
        AN {booster output -; DAC current sinks here lower the threshold} DOUT {discriminator output (CMOS)}
        VDD {supply 1.8 V} VSS {ground}}
    set lef [file join $lef::root views channel.lef]
    set ld [expr {[file exists $lef] ? [lef::parse $lef] : [dict create pins {} size {}]}]
    set md [list "| pin | direction | use | LEF layer | description |" "|---|---|---|---|---|"]
    foreach p [lef::symbol_pins] {
        lassign $p n d u
        set layer [expr {[dict exists $ld pins $n] ? [lindex [dict get $ld pins $n rects] 0 0] : "-"}]
        lappend md "| $n | [lef::direction $d] | [string toupper $u] | $layer | [dict get $desc $n] |"
    }
    set size [expr {[llength [dict get $ld size]] ? "[lindex [dict get $ld size] 0] x [lindex [dict get $ld size] 1] um (views/channel.lef)" : "no LEF yet"}]
    return [list [join $md \n] $size]
}

proc ::ds::cace_section {f} {
    if {[dict get $f run] eq ""} { return "CACE did not run ([dict get $f why]): the figures above are the runner's." }
    set figs [cace::figures [dict get $f run] [dict get $f yaml]]
    if {[dict exists $f prun]} {
        # the physical checks from the layout run (every other parameter shows there as skipped)
        set pf [cace::figures [dict get $f prun] [dict get $f yaml]]
        foreach p {drc_magic drc_klayout lvs} { if {[dict exists $pf $p]} { dict set figs $p [dict get $pf $p] } }
    }
    set verdicts [lmap r [concat [list [dict get $f run]] [expr {[dict exists $f prun] ? [list [dict get $f prun]] : {}}]] {
        set v [cace::verdict $r [dict get $f yaml]]
        expr {$v eq "" ? "[file tail $r]: exit 0, every parameter passed" : $v}
    }]
    set md [list "CACE 2.13 ([dict get $f why]), [file tail [dict get $f yaml]], run [file tail [dict get $f run]] (netlist source schematic)[expr {[dict exists $f prun] ? ", physical checks from run [file tail [dict get $f prun]] (netlist source layout)" : ""}]:" "" \
                "| parameter | result | min | typ | max | unit | status |" "|---|---|---|---|---|---|---|"]
    dict for {p res} $figs {
        dict for {r e} $res {
            lappend md "| $p | $r | [dict get $e min] | [dict get $e typ] | [dict get $e max] | [dict get $e unit] | [dict get $e status] |"
        }
    }
    lappend md "" "CACE's verdict (its exit code): [join $verdicts {; }]."
    return [join $md \n]
}

proc ::ds::va_section {} {
    variable build
    set f [file join $build views va_compare.tsv]
    if {![file exists $f]} { return "Model against transistor level: not run (tests/test_va_model.tcl writes build/views/va_compare.tsv)." }
    set md [list "Verilog-A model (views/channel.va, OpenVAF) against the transistor-level channel at tt/27/1.80, the same benches run on both (tests/test_va_model.tcl):" "" \
                "| figure | transistor | model | difference | tolerance |" "|---|---|---|---|---|"]
    foreach r [runner::read_tsv $f] {
        lappend md "| [dict get $r figure] | [fmt [dict get $r transistor]] | [fmt [dict get $r model]] | [dict get $r diff] | [dict get $r tol] |"
    }
    return [join $md \n]
}

proc ::ds::plot_list {} {
    variable build
    set md {}
    set want {
        channel_pulse_shapes.png {Pulse shapes, 2 fC, the 8 filter codes (tt)}
        channel_time_walk.png {Time walk per corner}
        scurves.png {S-curves (threshold scans, tt)}
        enc_vs_peaking.png {ENC against peaking time, per corner}
        dac_linearity.png {DAC DNL / INL per corner}
        dac_linearity_mc.png {DAC DNL / INL, mismatch Monte Carlo}
        channel_layout.png {Layout (make layout)}
    }
    foreach {f t} $want {
        set p [file join $build plots $f]
        lappend md [expr {[file exists $p] ? "- $t: !\[$t\](../build/plots/$f)" : "- $t: not run"}]
    }
    set th [lsort [glob -nocomplain -directory [file join $build plots] trim_hist_*.png]]
    if {[llength $th]} {
        foreach p $th { lappend md "- Trim histogram [string map {trim_hist_ {} .png {}} [file tail $p]]: !\[trim\](../build/plots/[file tail $p])" }
    } else { lappend md "- Trim histograms per corner: not run (make trim)" }
    # the per-corner trim table as sim/trim.tcl wrote it (one per view); the cold slow corner is marked there
    foreach {view tag} {schematic {} extracted _extracted} {
        set tf [file join $build trim trim_table$tag.md]
        lappend md "" "Threshold trim Monte Carlo, $view view (sim/trim.tcl, 30 runs per corner):" ""
        if {[file exists $tf]} {
            set fh [open $tf]; lappend md [string trim [read $fh]]; close $fh
        } else { lappend md "not run (make trim[expr {$view eq "extracted" ? ", view extracted" : ""}])" }
    }
    return [join $md \n]
}

proc ::ds::write {f} {
    variable o
    variable notes
    lassign [pins] pintab size
    set cis [join [lmap c [runner::corner_set ci] {format "%s (MOS %s, res/cap %s)/%s/%s" [dict get $c corner] [dict get $c mos] [dict get $c rc] [dict get $c temp] [dict get $c vdd]}] ", "]
    set commit [expr {[catch {exec git -C $::ds::root rev-parse --short HEAD} c] ? "-" : $c}]
    set md "# Beam-Trim channel datasheet (generated)

Generated by `make datasheet` (sim/datasheet.tcl) from the flow's results at commit $commit; do not edit by hand.
Figures: the runner's (build/results, `make sim`), held by sim/check.tcl; CACE's beside them when it ran. Plots are
written at build into build/plots (not committed): links below resolve in a built tree.

## Pins

$pintab

Block size $size. Symbol xschem/channel.sym; Verilog-A model views/channel.va (module beamtrim_channel).

## Operating conditions

| condition | value |
|---|---|
| supply VDD | 1.80 V nominal, 1.71 .. 1.89 V |
| temperature | -40 .. 85 C |
| process | sky130A MOS corners tt ss ff sf fs x res/cap tt hh ll hl lh (sim/models.tcl; res_xhigh_po tc and noise restored); mismatch at *_mm |
| CI corners | $cis (skew: sf, fs at 27 C, 1.80 V) |
| bias | IREF 10 uA into the pin |
| detector | 5 pF, leakage 0 .. 2 uA leaving the input |
| feedback | Rf 50 kOhm (RF25 low) or 25 kOhm (RF25 high) |
| filter code | S2 S1 S0, 8 peaking times (spec/peaking_codes.tsv) |

## Specification: value per corner, schematic and extracted side by side

Value is the worst case over the row's cases and runs, margin in the row's unit (positive passes).

[spec_table]

Results the table rests on (build/results):

[freshness]

## CACE

[cace_section [dict get $o cace]]

## Model

[va_section]

## Plots

[plot_list]
"
    if {[llength $notes]} { append md "\n## Notes of this run\n\n[join [lmap n $notes {string cat {- } $n}] \n]\n" }
    set fh [open $f w]; puts -nonewline $fh $md; close $fh
}

proc ::ds::main {argv} {
    variable o
    foreach {k v} $argv { if {![dict exists $o $k]} { error "unknown option $k" }; dict set o $k $v }
    if {[info exists ::env(BEAMTRIM_JOBS)]} { dict set o -jobs $::env(BEAMTRIM_JOBS) }
    set t0 [clock seconds]
    set f [figures]
    dict set o cace $f
    plots
    write [dict get $o -doc]
    puts "datasheet: [file tail [dict get $o -doc]] written ([dict get $f mode]), [expr {[clock seconds] - $t0}] s"
    variable failures
    if {[llength $failures]} { error "[llength $failures] failed: [join $failures {; }]" }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {ds::main $::argv} msg]} { puts stderr "datasheet: $msg"; exit 1 }
}
