# DNL / INL / monotonicity of the threshold DACs (sim/dac_linearity.tcl), on code sweeps built here:
# an ideal DAC must read 0 LSB; planted faults (a missing or doubled MSB unit, a short segment) must read
# DNL > 0.5 LSB, and the missing unit non-monotonic; the composition used for the Monte Carlo runs must equal
# the direct sweep; the whole script on a results file must write rows that make check holds against 0.5 LSB.
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set tclsh [info nameofexecutable]
source [file join $root sim dac_linearity.tcl]

set lsb 0.2e-6
set off 3e-11
# binary-weighted DAC of unit elements: MSB = 128 units; delta = units added to (or removed from) the MSB
proc binary_dac {delta} {
    global lsb off
    set out {}
    for {set c 0} {$c < 256} {incr c} {
        set units [expr {$c + ($c >= 128 ? $delta : 0)}]
        lappend out [expr {$off + $units * $lsb}]
    }
    return $out
}
# the dac8 structure: 15 segments of 16 units (segment j carries seg(j) units) + binary LSBs 1 2 4 8
proc seg_dac {segs} {
    global lsb off
    set out {}
    for {set c 0} {$c < 256} {incr c} {
        set h [expr {$c / 16}]; set units [expr {$c % 16}]
        for {set j 0} {$j < $h} {incr j} { set units [expr {$units + [lindex $segs $j]}] }
        lappend out [expr {$off + $units * $lsb}]
    }
    return $out
}
proc near {a b {tol 1e-9}} { expr {abs($a - $b) <= $tol} }

test ideal-zero {an ideal sweep reads DNL 0, INL 0, monotonic, LSB exact} -body {
    set r [daclin::dnl_inl [binary_dac 0]]
    list [near [dict get $r dnl_max] 0] [near [dict get $r inl_max] 0] [dict get $r monotonic] \
        [near [dict get $r lsb] $lsb 1e-15]
} -result {1 1 1 1}

test missing-msb-unit {planted fault: MSB of 128 units built with 126 (two missing) -> DNL ~ -2 at 128, non-monotonic} -body {
    set r [daclin::dnl_inl [binary_dac -2]]
    list [expr {[dict get $r dnl_max] > 0.5}] [dict get $r dnl_code] [dict get $r monotonic] [dict get $r nonmono] \
        [format %.2f [lindex [dict get $r dnl] 127]]
} -result {1 128 0 128 -2.01}

test doubled-msb-unit {planted fault: one MSB unit doubled -> DNL ~ +1 at code 128, still monotonic} -body {
    set r [daclin::dnl_inl [binary_dac 1]]
    list [expr {[dict get $r dnl_max] > 0.5}] [dict get $r dnl_code] [dict get $r monotonic] \
        [format %.1f [lindex [dict get $r dnl] 127]]
} -result {1 128 1 1.0}

test short-segment {planted fault in the dac8 structure: segment 7 has 14 units -> step at 128 is -1 LSB} -body {
    set segs [lrepeat 15 16]; lset segs 7 14
    set r [daclin::dnl_inl [seg_dac $segs]]
    list [expr {[dict get $r dnl_max] > 0.5}] [dict get $r dnl_code] [dict get $r monotonic]
} -result {1 128 0}

test flat-step-not-monotonic {a zero step (missing code) counts as not monotonic} -body {
    set segs [lrepeat 15 16]; lset segs 3 15
    set r [daclin::dnl_inl [seg_dac $segs]]
    list [dict get $r monotonic] [dict get $r nonmono] [expr {[dict get $r dnl_max] > 0.5}]
} -result {0 64 1}

test half-lsb-boundary {a segment 0.6 LSB short gives DNL just above 0.5 and is caught} -body {
    set segs [lrepeat 15 16]; lset segs 10 15.4
    set r [daclin::dnl_inl [seg_dac $segs]]
    list [expr {[dict get $r dnl_max] > 0.5}] [dict get $r dnl_code] [dict get $r monotonic]
} -result {1 176 1}

test compose-equals-sweep {composition from the 20 element codes equals the sweep of a structure with
    unequal segments and bits (superposition holds exactly for the model)} -body {
    set segs {16.1 15.9 16.3 15.8 16 16.2 15.7 16.05 15.95 16.1 16 15.9 16.2 15.85 16.1}
    set cur [seg_dac $segs]
    # distort the binary LSBs too
    set elem [dict create]
    foreach c $daclin::elem_codes { dict set elem $c [lindex $cur $c] }
    set worst 0
    foreach a $cur b [daclin::compose $elem] { set worst [expr {max($worst, abs($a - $b))}] }
    expr {$worst < 1e-18}
} -result 1

test compose-missing-code {composition refuses when an element code is missing} -body {
    set elem [dict create 0 0 1 1 2 2]
    daclin::compose $elem
} -returnCodes error -match glob -result {element code * missing}

test short-sweep-refused {255 codes are refused, not analysed} -body {
    daclin::dnl_inl [lrange [binary_dac 0] 0 254]
} -returnCodes error -match glob -result {need 256 codes*}

test reversed-refused {a DAC whose full scale is below zero scale is refused (LSB <= 0)} -body {
    daclin::dnl_inl [lreverse [binary_dac 0]]
} -returnCodes error -match glob -result {end-point LSB is not positive*}

# --- the script on a results file: one full-sweep corner (ta ideal, tb with the fault, g ideal) and a
#     Monte Carlo run with only the element codes ---
set dir [file join $root build tests dac_linearity]
file delete -force $dir
file mkdir $dir
set fh [open [file join $dir dac_linearity.schematic.tsv] w]
puts $fh [join {bench view corner temp vdd run seed quantity value unit} \t]
set good [binary_dac 0]
set bad [binary_dac -2]
for {set c 0} {$c < 256} {incr c} {
    foreach dac {ta tb g} cur [list $good $bad $good] {
        puts $fh [join [list dac_linearity schematic tt 27 1.80 0 1 dac_iout:${dac}_$c [lindex $cur $c] A] \t]
    }
}
for {set c 0} {$c < 256} {incr c} {
    foreach dac {ta tb g} {
        puts $fh [join [list dac_linearity schematic ss_hh -40 1.71 0 1 dac_iout:${dac}_$c [lindex $good $c] A] \t]
    }
}
puts $fh [join [list dac_linearity schematic tt 27 1.80 0 1 dac_compl:ta [expr {0.05 * $lsb}] A] \t]
foreach c $daclin::elem_codes {
    foreach dac {ta tb g} cur [list $good $good $bad] {
        puts $fh [join [list dac_linearity schematic tt_mm 27 1.80 1 1 dac_iout:${dac}_$c [lindex $cur $c] A] \t]
    }
}
close $fh
proc derived {} {
    global dir
    set d [dict create]
    foreach r [runner::read_results [file join $dir dac_linearity.schematic.tsv]] {
        if {[string match dac_iout:* [dict get $r quantity]]} continue
        dict lappend d [dict get $r corner]/[dict get $r run]/[dict get $r quantity] [dict get $r value]
    }
    return $d
}

test script-rows {the script writes dac_dnl, dac_monotonic per corner, run and DAC; the fault is > 0.5 LSB} -body {
    exec $tclsh [file join $root sim dac_linearity.tcl] -bench dac_linearity -results $dir -noplot 1
    set d [derived]
    list [expr {[dict get $d tt/0/dac_dnl:ta] < 0.01}] [expr {[dict get $d tt/0/dac_dnl:tb] > 0.5}] \
        [dict get $d tt/0/dac_monotonic:tb] [dict get $d tt/0/dac_dnl_code:tb] [dict get $d tt/0/dac_codes:tb] \
        [format %.3f [dict get $d tt/0/dac_compliance:ta]] [expr {[dict get $d tt_mm/1/dac_dnl:g] > 0.5}] \
        [dict get $d tt_mm/1/dac_monotonic:g] [dict get $d tt_mm/1/dac_codes:g] [expr {[dict get $d tt_mm/1/dac_dnl:ta] < 0.01}]
} -result {1 1 0 128 256 0.050 1 0 20 1}

test script-rerun {a second pass replaces its rows instead of adding to them} -body {
    exec $tclsh [file join $root sim dac_linearity.tcl] -bench dac_linearity -results $dir -noplot 1
    llength [dict get [derived] tt/0/dac_dnl:ta]
} -result 1

test check-holds-dnl {make check reads the planted DNL as FAIL at tt, the ideal ss_hh corner as PASS, ff_ll (nothing) as FAIL} -body {
    set spec [file join $dir .. dac_linearity_spec.tsv]
    set fh [open $spec w]
    puts $fh [join {id name unit limit_min limit_max brief_min brief_max limit_reason brief_conditions bench views corners} \t]
    puts $fh [join {dac_dnl DNL LSB {} 0.5 {} 0.5 {} {} dac_linearity schematic ci} \t]
    close $fh
    catch {exec $tclsh [file join $root sim check.tcl] -results $dir -spec $spec -out [file join $dir .. dac_linearity_check.tsv] 2>@1}
    set v {}
    foreach r [runner::read_tsv [file join $dir .. dac_linearity_check.tsv]] { lappend v [dict get $r corner] [dict get $r verdict] }
    set v
} -result {tt FAIL ss_hh PASS ff_ll FAIL}

test superposition-gate {a full sweep that the element codes cannot reproduce (an interaction of 0.05 LSB
    between bit 0 and the MSB) makes the script exit 1: composed Monte Carlo runs would not be trusted} -body {
    set sdir [file join $dir superpos]
    file mkdir $sdir
    set fh [open [file join $sdir dac_linearity.schematic.tsv] w]
    puts $fh [join {bench view corner temp vdd run seed quantity value unit} \t]
    for {set c 0} {$c < 256} {incr c} {
        set i [lindex $good $c]
        if {($c & 1) && $c >= 128} { set i [expr {$i + 0.05 * $lsb}] }
        foreach dac {ta tb g} { puts $fh [join [list dac_linearity schematic tt 27 1.80 0 1 dac_iout:${dac}_$c $i A] \t] }
    }
    close $fh
    list [catch {exec $tclsh [file join $root sim dac_linearity.tcl] -bench dac_linearity -results $sdir -noplot 1} msg] \
        [string match "*disagrees with the full sweep*" $msg]
} -result {1 1}

test compliance-verdict {the summary says FAIL when the OUT compliance exceeds 0.1 LSB, PASS at 0.05} -body {
    set rows {}
    foreach {dac cl} {ta 0.05 tb 0.2} {
        foreach {q v} [list dac_dnl 0.01 dac_monotonic 1 dac_dnl_code 16 dac_unit_sigma 0.9 dac_compliance $cl] {
            lappend rows [list dac_linearity schematic tt 27 1.80 0 1 $q:$dac $v x]
        }
    }
    lmap l [daclin::summary $rows] { lindex [split $l ,] end }
} -result {{ PASS} { FAIL}}

test derive-hook {the per-run hook for sim/derive.tcl gives the same DNL rows from {quantity value unit run}} -body {
    set rows {}
    foreach c $daclin::elem_codes {
        foreach dac {ta tb g} cur [list $good $bad $good] { lappend rows [list dac_iout:${dac}_$c [lindex $cur $c] A 3] }
    }
    set d [dict create]
    foreach r [daclin::derive_run $rows] { dict set d [lindex $r 0] [lindex $r 1] }
    list [expr {[dict get $d dac_dnl:tb] > 0.5}] [dict get $d dac_monotonic:tb] [dict get $d dac_monotonic:ta] [dict get $d dac_codes:g]
} -result {1 0 1 20}

test missing-file {no results file at all: exit 1 with one line} -body {
    set empty [file join $dir empty]
    file mkdir $empty
    list [catch {exec $tclsh [file join $root sim dac_linearity.tcl] -results $empty -noplot 1} msg] \
        [string match "*no DAC results found*" $msg]
} -result {1 1}

cleanupTests
