# Threshold trim (sim/trim.tcl, sim/derive_trim.tcl): thresholds from the raw session figures, the binary search,
# the same-draw guard, the per-corner figures and make check on them. Planted faults: a residual above 0.05 fC,
# a trim range below 4 sigma, a target outside the range (untrimmable run), a trim that lowers the threshold,
# a reset between two steps of a search (caught by the same-draw guard in a real ngspice session), an op that
# was ngspice's transient op because a start-up optran was still in force (real session), a residual failing at
# 2 uA leakage only (the row fails: worst case over the leakages), and the leakage not applied (real session on the
# trim bench at tt: the 2 uA resting level must lie more than 10 mV above the 0 uA one; about 25 s of one core), and
# a run that is not trimmed (its search failed, its error above one trim LSB, or no row of it) among trimmed ones:
# the gated rows FAIL and name it, never drop it.
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set tclsh [info nameofexecutable]
set argv0 test_trim
source [file join $root sim trim.tcl]
set out [file join $root build tests trim]
file mkdir $out

# raw rows of one run as the session prints them; q0 = untrimmed threshold, k = code found, err = error after trim
proc raw_run {run q0 qt {g 0.05} {reach 10.0}} {
    set vt 0.001
    list [list trim_gain $g V/fC $run] [list trim_vtrip_untrim $vt V $run] \
        [list trim_d0_untrim [expr {$vt - $q0 * $g}] V $run] \
        [list trim_vtrip_trim $vt V $run] [list trim_d0_trim [expr {$vt - $qt * $g}] V $run] \
        [list trim_d0_kmax [expr {$vt - ($q0 + $reach) * $g}] V $run] \
        [list trim_d0_kmin [expr {$vt - ($q0 - $reach) * $g}] V $run] [list trim_target 1.0 fC $run] \
        [list op_vin 0.63 V $run]
}
# a corner of n runs: untrimmed thresholds 1 + sigma * (Gaussian-like fixed pattern), trimmed = 1 + resid pattern
proc corner_rows {n sigma resid {reach 10.0}} {
    set rows {}
    for {set r 0} {$r < $n} {incr r} {
        set z [expr {sin(1.7 * $r + 0.3) * 1.4}]
        set e [expr {$resid * ($r % 2 ? 1 : -1)}]
        foreach x [derive::apply trim_mc [raw_run $r [expr {1.0 + $sigma * $z}] [expr {1.0 + $e}] 0.05 $reach]] {
            lappend rows $x
        }
    }
    return $rows
}
# results file in the runner's columns for every CI corner, then make check against tests/cases/trim_spec.tsv
proc check_corner {name rows} {
    global root out tclsh
    set dir [file join $out $name]
    file delete -force $dir; file mkdir $dir
    set all {}
    foreach {c t v} {tt_mm 27 1.80 ss_hh_mm -40 1.71 ff_ll_mm 85 1.89} {
        foreach r $rows { lappend all [list trim_mc schematic $c $t $v {*}[lrange $r 3 3] 1 {*}[lrange $r 0 2]] }
    }
    # each corner's figures (per leakage when the rows' names carry one) as trim.tcl makes them
    set all [trim::corner_figures $all]
    runner::write_results [file join $dir trim_mc.schematic.tsv] $all
    catch {exec $tclsh [file join $root sim check.tcl] -results $dir -spec [file join $root tests cases trim_spec.tsv] \
               -out [file join $dir check.tsv] 2>@1} log
    set v {}
    foreach l [split $log \n] { if {[regexp {^(trim_\S+)\s+schematic\s+(\S+).*\s(PASS|FAIL)\s} $l -> id c verdict]} { lappend v $id/$c/$verdict } }
    return [lsort $v]
}
# the notes make check gave the rows of check_corner NAME at tt: id -> note
proc check_notes {name} {
    global out
    set n {}
    foreach r [runner::read_tsv [file join $out $name check.tsv]] { if {[dict get $r corner] eq "tt"} { dict set n [dict get $r id] [dict get $r note] } }
    return $n
}
proc stat {rows q} { foreach d [derive::trim_corner $rows] { if {[lindex $d 0] eq $q} { return [lindex $d 1] } } }
# the rows of a run at leakage ua, as the worker names them (q:leak<ua>)
proc at_leak {rows ua} { lmap r $rows {lreplace $r 0 0 [trim::leak_q [lindex $r 0] $ua]} }

test thresholds-from-raw {Q = (Vtrip - D) / G before and after trim, error, reach both ways} -body {
    set d [derive::trim_mc [lmap r [raw_run 0 2.5 1.02] {lrange $r 0 2}]]
    lmap x $d {format %s=%.4f [lindex $x 0] [lindex $x 1]}
} -result {trim_q_untrim=2.5000 trim_q_trim=1.0200 trim_err=0.0200 trim_reach_up=10.0000 trim_reach_dn=10.0000 trim_lsb_fc=0.0392}

test good-corner-passes {30 runs, sigma 1 fC, residual 0.01 fC, reach 10 fC: range/sigma > 4, check PASS at each corner} -body {
    set rows [corner_rows 30 1.0 0.01]
    list [format %.3f [stat $rows trim_residual_rms]] [expr {[stat $rows trim_range_sigma] > 4}] [check_corner good $rows]
} -result {0.010 1 {trim_range_sigma/ff_ll/PASS trim_range_sigma/ss_hh/PASS trim_range_sigma/tt/PASS trim_residual_rms/ff_ll/PASS trim_residual_rms/ss_hh/PASS trim_residual_rms/tt/PASS}}

test planted-residual {planted fault: every run 0.08 fC off target after trim -> trim_residual_rms FAIL} -body {
    set rows [corner_rows 30 1.0 0.08]
    list [format %.3f [stat $rows trim_residual_rms]] [lsearch -all -inline [check_corner resid $rows] trim_residual_rms/*]
} -result {0.080 {trim_residual_rms/ff_ll/FAIL trim_residual_rms/ss_hh/FAIL trim_residual_rms/tt/FAIL}}

test planted-short-range {planted fault: reach 3 fC with sigma 1 fC -> range/sigma < 4 -> trim_range_sigma FAIL} -body {
    set rows [corner_rows 30 1.0 0.01 3.0]
    list [expr {[stat $rows trim_range_sigma] < 4}] [lsearch -all -inline [check_corner short $rows] trim_range_sigma/*]
} -result {1 {trim_range_sigma/ff_ll/FAIL trim_range_sigma/ss_hh/FAIL trim_range_sigma/tt/FAIL}}

test failed-run-fails-rows {planted: 29 trimmed runs and one whose search failed (trim_failed) -> both gated rows FAIL at each corner and name the run; the 29 alone pass} -body {
    set rows [corner_rows 29 1.0 0.01]
    set good [check_corner ok29 $rows]
    lappend rows [list trim_failed 1 count 29]
    set v [check_corner failed1 $rows]
    set n [check_notes failed1]
    list $good $v [string match "*trim_residual_rms:run29 'failed'*" [dict get $n trim_residual_rms]] \
        [string match "*trim_range_sigma:run29 'failed'*" [dict get $n trim_range_sigma]] [stat $rows trim_untrimmable]
} -result {{trim_range_sigma/ff_ll/PASS trim_range_sigma/ss_hh/PASS trim_range_sigma/tt/PASS trim_residual_rms/ff_ll/PASS trim_residual_rms/ss_hh/PASS trim_residual_rms/tt/PASS} {trim_range_sigma/ff_ll/FAIL trim_range_sigma/ss_hh/FAIL trim_range_sigma/tt/FAIL trim_residual_rms/ff_ll/FAIL trim_residual_rms/ss_hh/FAIL trim_residual_rms/tt/FAIL} 1 1 1}

test untrimmable-run-fails-row {planted: one of 30 runs ends 0.2 fC off (above one trim LSB, 0.039 fC) while the rms over 30 runs is 0.038 fC, inside 0.05 -> trim_residual_rms FAIL naming the run; a run 0.035 fC off (inside one LSB) passes} -body {
    set rows [corner_rows 29 1.0 0.01]
    set near [concat $rows [derive::apply trim_mc [raw_run 29 1.3 1.035]]]
    set far [concat $rows [derive::apply trim_mc [raw_run 29 1.3 1.2]]]
    set v [check_corner untrimmable1 $far]
    set n [check_notes untrimmable1]
    list [format %.3f [stat $far trim_residual_rms]] [lsearch -all -inline $v trim_residual_rms/*] \
        [string match "*trim_residual_rms:run29 'untrimmable'*" [dict get $n trim_residual_rms]] \
        [lsearch -all -inline $v trim_range_sigma/tt/*] [lsearch -all -inline [check_corner inside_lsb $near] trim_residual_rms/*]
} -result {0.038 {trim_residual_rms/ff_ll/FAIL trim_residual_rms/ss_hh/FAIL trim_residual_rms/tt/FAIL} 1 trim_range_sigma/tt/PASS {trim_residual_rms/ff_ll/PASS trim_residual_rms/ss_hh/PASS trim_residual_rms/tt/PASS}}

test missing-run-listed {a run given to the corner with no row at all enters both gated rows as missing; every run present: nothing listed} -body {
    set rows [corner_rows 30 1.0 0.01]
    set runs [lsearch -all [lrepeat 30 x] x]
    set cut [lmap r $rows {expr {[lindex $r 3] == 12 ? [continue] : $r}}]
    set word {}
    foreach set [list $cut $rows] {
        set w {}
        foreach r [trim::corner_figures [lmap r $set {list trim_mc schematic tt_mm 27 1.80 [lindex $r 3] 1 {*}[lrange $r 0 2]}] $runs] {
            if {![string is double -strict [lindex $r 8]]} { lappend w [lindex $r 7]=[lindex $r 8] }
        }
        lappend word $w
    }
    set word
} -result {{trim_residual_rms:run12=missing trim_range_sigma:run12=missing} {}}

test leak-worst-case {a corner trimmed at 0 and 2 uA: figures per leakage; planted fault: 0.08 fC residual at 2 uA only -> the row FAILs, the 0 uA figure alone passes} -body {
    set good [corner_rows 30 1.0 0.01]
    set all [concat [at_leak $good 0] [at_leak [corner_rows 30 1.0 0.08] 2]]
    set fig {}
    foreach r [trim::corner_figures [lmap r $all {list trim_mc schematic tt_mm 27 1.80 [lindex $r 3] 1 {*}[lrange $r 0 2]}]] {
        if {[lindex $r 5] eq "all" && [regexp {^trim_residual_rms:leak\d+$} [lindex $r 7]]} { lappend fig [lindex $r 7]=[format %.3f [lindex $r 8]] }
    }
    list [lsort $fig] [lsearch -all -inline [check_corner leak2bad $all] trim_residual_rms/*] \
        [lsearch -all -inline [check_corner leak0only [at_leak $good 0]] trim_residual_rms/*]
} -result {{trim_residual_rms:leak0=0.010 trim_residual_rms:leak2=0.080} {trim_residual_rms/ff_ll/FAIL trim_residual_rms/ss_hh/FAIL trim_residual_rms/tt/FAIL} {trim_residual_rms/ff_ll/PASS trim_residual_rms/ss_hh/PASS trim_residual_rms/tt/PASS}}

test leak-table {the table has one line per corner and leakage, with the resting-level shift from 0 uA} -body {
    set rows [corner_rows 30 1.0 0.01]
    set l2 [at_leak $rows 2]
    lappend l2 {*}[lmap r [lrange $rows 0 29] {list trim_leak_shift:leak2 0.037 V [lindex $r 3]}]
    set all [trim::corner_figures [lmap r [concat [at_leak $rows 0] $l2] {list trim_mc schematic tt_mm 27 1.80 [lindex $r 3] 1 {*}[lrange $r 0 2]}]]
    set fh [open [derive::trim_table $all [file join $out leak_table.md]]]; set text [read $fh]; close $fh
    list [regexp -all -line {^\| tt/27/1.80 \| 0 \| 30 \|.*\| - \|[^|]*\|[^|]*\|$} $text] [regexp -all -line {^\| tt/27/1.80 \| 2 \| 30 \|.*\| \+37.0 \|[^|]*\|[^|]*\|$} $text]
} -result {1 1}

# the trim bench at tt, nominal, kept loaded without its start-up check (a 12 us transient op, 75 s here, which the
# trim's own sessions clear with their first reset): the resting level at 0 and 2 uA by trim::start, as a run takes it
test leak-applied {trim bench at tt: 2 uA leakage moves the untrimmed resting v(ap)-v(an) by more than 10 mV (nominal: +37 mV); planted fault: the leakage not applied (alter left out) -> refused} -body {
    set ::env(BEAMTRIM_BENCHES) [file join $root sim benches_trim.tsv]
    set job [runner::prepare trim_mc corner tt temp 27 vdd 1.80 seed 1 runs 1 worker leaktest]
    unset ::env(BEAMTRIM_BENCHES)
    set fh [open [dict get $job deck]]; set t [read $fh]; close $fh
    set cut [regsub {\n\.control\n.*?\n\.endc\n} $t "\n" t]
    set deck [file join [file dirname [dict get $job deck]] deck_nostart.spice]
    set fh [open $deck w]; puts -nonewline $fh $t; close $fh
    set ::trim::vdd 1.80
    set ::trim::ch [runner::session_open $deck]
    set d {}
    trim::cmd [trim::leak_cmds 0]
    dict set d 0 [dict get [trim::start 0] d]
    # planted: the leakage's alter left out
    rename trim::leak_cmds leak_cmds_real
    proc trim::leak_cmds {ua} { return "" }
    trim::cmd [trim::leak_cmds 2]
    dict set d planted [dict get [trim::start 0] d]
    rename trim::leak_cmds {}
    rename leak_cmds_real trim::leak_cmds
    trim::cmd [trim::leak_cmds 2]
    dict set d 2 [dict get [trim::start 0] d]
    runner::session_close $::trim::ch
    set sh [trim::leak_check [dict get $d 0] [dict get $d 2] 2]
    list $cut [expr {$sh > 0.010}] [catch {trim::leak_check [dict get $d 0] [dict get $d planted] 2} m] [string match *not\ applied* $m]
} -result {1 1 1 1}

proc lin {off step k} { expr {$off + $step * $k} }
test search-finds-code {binary search on a linear trim: 2 ends, a +-4 bracket at the predicted code, 3 halvings; closest code, error within half a step} -body {
    set k [trim::search {lin -4.0 0.04} 1.0 255]
    list $k [dict size $::trim::last_q] [expr {abs([lin -4.0 0.04 $k] - 1.0) <= 0.02 + 1e-12}]
} -result {125 7 1}

# a trim whose step shrinks above code 100 (a DAC leaving its compliance): the ends predict code 237, the answer is 200
proc bent {k} { expr {$k > 100 ? 0.01 * ($k - 100) : -4.0 + 0.04 * $k} }
test search-bracket-widens {a bent trim: the prediction is 37 codes off; the bracket doubles outwards until it holds the target, then halves to the right code} -body {
    set k [trim::search bent 1.0 255]
    list $k [expr {abs([bent $k] - 1.0) <= 0.005 + 1e-12}]
} -result {200 1}

test search-out-of-range {planted fault: target beyond the range -> the end code, and the run counts as untrimmable} -body {
    set k [trim::search {lin 12.0 0.04} 1.0 255]
    set rows [corner_rows 29 1.0 0.01]
    foreach x [derive::apply trim_mc [raw_run 29 [lin 12.0 0.04 0] [lin 12.0 0.04 $k]]] { lappend rows $x }
    list $k [stat $rows trim_untrimmable]
} -result {-255 1}

test search-wrong-sign {planted fault: a trim that lowers the threshold with the code is refused} -body {
    trim::search {lin 1.0 -0.04} 1.0 255
} -returnCodes error -match glob -result {*threshold falls with the trim code*}

test same-draw-guard {the guard passes an equal D and refuses one moved by a new draw} -body {
    list [trim::same_draw 0.0123 0.01235] [catch {trim::same_draw 0.0123 0.0423} m] [string match *draw\ changed* $m]
} -result {1 1 1}

test session-keeps-draw {ngspice kept loaded at tt_mm: alter + op keeps the mismatch draw (guard passes), a reset between two steps redraws it (guard trips)} -body {
    set ::env(BEAMTRIM_BENCHES) [file join $root tests cases benches.tsv]
    set job [runner::prepare mismatch_seed corner tt_mm temp 27 vdd 1.80 seed 3 runs 1]
    set ch [runner::session_open [dict get $job deck]]
    set id {}
    foreach c {"reset\nop" "alter VGN dc = 0.5\nop" "reset\nop"} {
        set o [runner::session_cmd $ch "$c\nlet idn = -i(VDN)\necho RESULT id \$&idn A"]
        lappend id [expr {[lindex [lindex [runner::session_results $o] 0] 1] * 1e6}]
    }
    runner::session_close $ch
    unset ::env(BEAMTRIM_BENCHES)
    lassign $id a b c
    list [trim::same_draw $a $b 1e-6] [catch {trim::same_draw $a $c 1e-6}]
} -result {1 1}

test optran-guard {planted fault: an op taken by ngspice's transient op (a start-up optran still in force) is refused; after a reset the same op passes} -body {
    set ::env(BEAMTRIM_BENCHES) [file join $root tests cases benches.tsv]
    set job [runner::prepare mismatch_seed corner tt_mm temp 27 vdd 1.80 seed 3 runs 1]
    set ch [runner::session_open [dict get $job deck]]
    # the bench's start-up optran, and a direct iteration cut to one step so that the op falls back to it
    set o1 [runner::session_cmd $ch "optran 0 0 0 1n 100n 0\noption itl1=1\nop"]
    set o2 [runner::session_cmd $ch "reset\noption itl1=1\nop"]
    runner::session_close $ch
    unset ::env(BEAMTRIM_BENCHES)
    list [catch {trim::no_optran $o1 planted} m] [string match *transient\ op* $m] [catch {trim::no_optran $o2 reset}]
} -result {1 1 0}

test worker-folders {the two parts of a corner and its nominal session each get their own run folder; unnamed (planted: as before) two parts share one} -body {
    set ::env(BEAMTRIM_BENCHES) [file join $root tests cases benches.tsv]
    set d {}
    foreach w {r0 r15 nominal "" ""} { lappend d [dict get [runner::prepare mismatch_seed corner tt_mm temp 27 vdd 1.80 seed 1 runs 15 worker $w] dir] }
    unset ::env(BEAMTRIM_BENCHES)
    # every prepare of trim.tcl's sessions names its worker
    set fh [open [file join $root sim trim.tcl]]; set t [read $fh]; close $fh
    set calls [regexp -all -line {runner::prepare trim_mc } $t]
    set named [regexp -all -line {runner::prepare trim_mc .* worker \S.*\]$} $t]
    list [llength [lsort -unique [lrange $d 0 2]]] [expr {[lindex $d 3] eq [lindex $d 4]}] [expr {$calls == $named && $calls > 0}]
} -result {3 1 1}

test table-and-plot {per-corner table names the cold slow corner; histograms written by gnuplot} -body {
    set rows [corner_rows 30 1.0 0.01]
    set all {}
    foreach {c t v} {tt_mm 27 1.80 ss_hh_mm -40 1.71} {
        foreach r $rows { lappend all [list trim_mc schematic $c $t $v [lindex $r 3] 1 {*}[lrange $r 0 2]] }
        foreach d [derive::trim_corner $rows] { lappend all [list trim_mc schematic $c $t $v all 1 {*}$d] }
    }
    set f [derive::trim_table $all [file join $out table.md]]
    set fh [open $f]; set text [read $fh]; close $fh
    set pngs [derive::trim_plots $all [file join $out plots]]
    list [regexp {ss_hh/-40/1.71 \(cold slow\)} $text] [llength $pngs] [expr {[file size [lindex $pngs 0]] > 1000}]
} -result {1 2 1}

cleanupTests
