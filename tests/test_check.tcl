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
test fail-outside {gain 72 mV/fC at ff is FAIL} -body { lindex [dict get $v gain/schematic/ff] 0 } -result FAIL
test worst-case {two figures at one corner: the worse decides (ss has 55 and 49)} -body {
    lrange [dict get $v gain/schematic/ss] 0 0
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


# make test's counting (-pending-unregistered 1): an extracted row whose bench did not run in the extracted view in
# the job is PENDING; once that bench's extracted results exist, a row they do not hold is FAIL (missing)
test extracted-not-run-pending {harness form: no charge_response.extracted.tsv -> gain extracted PENDING} -body {
    lindex [dict get [verdicts [file join $root tests cases check_results] -pending-unregistered 1] gain/extracted/tt] 0
} -result PENDING
test extracted-ran-missing-fails {planted: the bench ran extracted but gave no gain -> gain extracted FAIL} -body {
    set e [file join $root build tests ext_ran]
    file delete -force $e; file mkdir $e
    file copy [file join $root tests cases check_results planted.tsv] $e
    set fh [open [file join $e charge_response.extracted.tsv] w]
    puts $fh [join {bench view corner temp vdd run seed quantity value unit} \t]
    puts $fh [join {charge_response extracted tt 27 1.80 0 1 op_vin 0.6 V} \t]
    close $fh
    set x [dict get [verdicts $e -pending-unregistered 1] gain/extracted/tt]
    list [lindex $x 0] [string match {*missing: no measurement} [lindex $x 1]]
} -result {FAIL 1}
cleanupTests
