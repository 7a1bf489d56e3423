# make check: a measured figure inside the limit is PASS, outside is FAIL, absent is FAIL (missing);
# corners are never pooled. Planted results live in tests/cases/check_results/.
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set tclsh [info nameofexecutable]
set out [file join $root build tests check.tsv]
file mkdir [file dirname $out]
source [file join $root sim runner.tcl]

proc verdicts {dir args} {
    global tclsh root out
    catch {exec $tclsh [file join $root sim check.tcl] -results $dir -out $out {*}$args 2>@1}
    set v {}
    foreach r [runner::read_tsv $out] {
        dict set v [dict get $r id]/[dict get $r view]/[dict get $r corner] [list [dict get $r verdict] [dict get $r note] [dict get $r value]]
    }
    return $v
}

set v [verdicts [file join $root tests cases check_results]]

test pass-inside {gain 60 mV/fC at tt is PASS} -body { lindex [dict get $v gain/schematic/tt] 0 } -result PASS
test fail-outside {gain 72 mV/fC at ff is FAIL} -body { lindex [dict get $v gain/schematic/ff_ll] 0 } -result FAIL
test worst-case {two figures at one corner: the worse decides (ss has 55 and 49)} -body {
    lrange [dict get $v gain/schematic/ss_hh] 0 0
} -result FAIL
test missing-is-fail {a row with nothing measured is FAIL missing} -body {
    lrange [dict get $v enc/schematic/tt] 0 1
} -result {FAIL {missing: no measurement}}
test view-not-pooled {a schematic figure does not stand in for the extracted view} -body {
    lindex [dict get $v gain/extracted/tt] 0
} -result FAIL
test mm-corner {a tt_mm Monte Carlo figure counts for the tt corner} -body {
    lindex [dict get $v trim_residual_rms/schematic/tt] 0
} -result PASS
test physical-row {a corner-less layout row reads PASS when measured} -body {
    lindex [dict get $v drc_errors/layout/-] 0
} -result PASS
test empty-results {with no results at all every line is FAIL} -body {
    set e [file join $root build tests empty]
    file mkdir $e
    foreach f [glob -nocomplain -directory $e *] { file delete $f }
    set n 0
    dict for {k x} [verdicts $e] { if {[lindex $x 0] ne "FAIL"} { incr n } }
    set n
} -result 0


# an extracted row whose bench did not run in the extracted view is FAIL (missing), never set aside
test extracted-not-run-fails {no charge_response.extracted.tsv -> gain extracted FAIL missing} -body {
    set x [dict get $v gain/extracted/tt]
    list [lindex $x 0] [string match {*missing: no measurement} [lindex $x 1]]
} -result {FAIL 1}
test extracted-ran-missing-fails {planted: the bench ran extracted but gave no gain -> gain extracted FAIL} -body {
    set e [file join $root build tests ext_ran]
    file delete -force $e; file mkdir $e
    file copy [file join $root tests cases check_results planted.tsv] $e
    set fh [open [file join $e charge_response.extracted.tsv] w]
    puts $fh [join {bench view corner temp vdd run seed quantity value unit} \t]
    puts $fh [join {charge_response extracted tt 27 1.80 0 1 op_vin 0.6 V} \t]
    close $fh
    set x [dict get [verdicts $e] gain/extracted/tt]
    list [lindex $x 0] [string match {*missing: no measurement} [lindex $x 1]]
} -result {FAIL 1}

# a figure that is not a number (a tool that printed no count) is FAIL, even beside a good figure of the same line
test not-a-number-fails {planted: drc_errors "none" beside a 0 -> FAIL, named} -body {
    set e [file join $root build tests nan]
    file delete -force $e; file mkdir $e
    runner::write_results [file join $e drc.layout.tsv] [list {drc layout - - - 0 0 drc_errors:a 0 count} {drc layout - - - 0 0 drc_errors:b none count}]
    set x [dict get [verdicts $e] drc_errors/layout/-]
    list [lindex $x 0] [lindex $x 1]
} -result {FAIL {not a number: drc_errors:b 'none'}}

test bad-results-file {a results file not in the results format: check.tcl exits 2 naming it, writes no table} -body {
    set e [file join $root build tests badres]
    file delete -force $e; file mkdir $e
    set fh [open [file join $e zz.tsv] w]; puts $fh "garbage\nx"; close $fh
    file delete $out
    set rc [catch {exec $tclsh [file join $root sim check.tcl] -results $e -out $out 2>@1} msg opts]
    list [lindex [dict get $opts -errorcode] 2] [string match "*zz.tsv: not in the results format*" $msg] [file exists $out]
} -result {2 1 0}

test setting-missing-fails {feedback_values with only the 50 k setting measured -> FAIL (a setting is missing)} -body {
    set e [file join $root build tests fb1]
    file delete -force $e; file mkdir $e
    runner::write_results [file join $e fb.schematic.tsv] [list {feedback_resistance schematic tt 27 1.80 0 1 feedback_values:rf50k 49.9 kOhm}]
    lrange [dict get [verdicts $e] feedback_values/schematic/tt] 0 1
} -result {FAIL {missing setting: rf25k}}

# --- the not-met list against what make test measured (check::count, as tests/run_all.tcl counts) ------------
source [file join $root sim check.tcl]
set spec [runner::read_tsv [file join $root spec channel_spec.tsv]]
set cres [runner::read_tsv [file join $root tests cases check_results planted.tsv]]
lassign [check::evaluate $spec $cres ci] clines
proc line_of {id view corner} {
    global clines
    foreach l $clines { if {[dict get $l id] eq $id && [dict get $l view] eq $view && [dict get $l corner] eq $corner} { return $l } }
    error "no check line $id $view $corner"
}
# a list line for a check line, as spec/not_met.tsv holds it
proc listing {l args} {
    set d [dict create id [dict get $l id] view [dict get $l view] corner [dict get $l corner] temp [dict get $l temp] \
               vdd [dict get $l vdd] value [dict get $l value] limit [dict get $l limit] brief [dict get $l brief] \
               measured "make test @ planted" reason "planted for the test"]
    return [dict merge $d $args]
}
# the list that makes the planted results exact: every FAIL listed
set exact [lmap l $clines {expr {[dict get $l verdict] eq "FAIL" ? [listing $l] : [continue]}}]
proc counts {notmet} { global clines spec; set n [check::count $clines $notmet $spec]; list [dict get $n passed] [dict get $n failed] [dict get $n notmet] }

test list-exact {every FAIL listed: nothing failed, the FAILs counted not met} -body {
    lassign [counts $exact] p f nm
    list [expr {$p > 0}] $f [expr {$nm == [llength $exact]}]
} -result {1 0 1}
test list-line-deleted {one listed FAIL taken off the list: 1 failed} -body {
    lindex [counts [lrange $exact 1 end]] 1
} -result 1
test list-met-line {a line added for a figure that passes (gain tt schematic, 60 mV/fC): 1 failed, with the reason} -body {
    set n [check::count $clines [concat $exact [list [listing [line_of gain schematic tt]]]] $spec]
    list [dict get $n failed] [llength [lsearch -all [dict get $n report] "*gain schematic*tt:MET: remove it from spec/not_met.tsv*"]]
} -result {1 1}
test list-faults {list lines naming no spec line, with limits not the spec's, without a reason, twice: each 1 failed} -body {
    set g [line_of gain schematic ff_ll]
    set bad [list [listing $g id gainx] [listing $g corner xx] [listing $g limit 40..70] [listing [line_of gain schematic ss_hh] reason ""] \
                 [listing [line_of gain schematic tt] value none] [listing [line_of enc schematic tt]] [listing [line_of enc schematic tt]]]
    set probs [check::not_met_problems $bad $spec]
    list [llength $probs] [lmap p $probs {regsub {^spec/not_met.tsv '[^']*': } $p {}}]
} -result {6 {{no spec row gainx} {not a corner of gain} {limit '40..70' is not the spec's '50..70'} {no reason} {value 'none' is not a number or -} {listed twice}}}
test list-full-corner {a line at a corner of the full set (ff_ll/-40/1.71) is a valid line, outside the CI check} -body {
    check::not_met_problems [list [listing [line_of peaking_error schematic ff_ll] temp -40 vdd 1.71]] $spec
} -result {}
test list-file-header {a list file whose header is not the list's columns is refused} -body {
    set f [file join $root build tests bad_not_met.tsv]
    set fh [open $f w]; puts $fh "id\tview\tcorner"; close $fh
    list [catch {check::not_met_read $f} m] [string match "*header is not*" $m]
} -result {1 1}
test spec-list-reads {spec/not_met.tsv reads, and names only lines of the spec} -body {
    check::not_met_problems [check::not_met_read [file join $root spec not_met.tsv]] $spec
} -result {}
cleanupTests
