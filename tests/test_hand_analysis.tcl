# Tests for the milestone-1 hand analysis.  Run: tclsh tests/test_hand_analysis.tcl
#
# Runs analysis/hand.tcl when its results (build/hand/*.tsv) are missing or older than any input it reads
# (analysis/*.tcl, the benches, the runner, the bench registry), then:
#  - recomputes the hand ENC of the cross-check point independently (enc_model only, from the device figures
#    hand.tcl wrote) and holds it, contribution by contribution, against the ngspice .noise bench (+-15 %);
#  - shows the check can fail: the same recomputation with Cgg dropped, a textbook gamma, or no 1/f noise
#    must be rejected;
#  - sanity of the extracted device data, the limit table, the report and the figures;
#  - no device-table or ENC-scan point failed (build/hand/failed_points.tsv is empty), and a failing point is
#    counted: planted in a copy (tests/cases/hand_plant_scan_width.patch, a width beyond the device sweep), hand.tcl
#    names each failed point with its error and exits 1 (about 10 s).
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root analysis enc_model.tcl]
set out [file join $root build hand]
set TOL 0.15

proc ::tcltest::ExprMatch {expected actual} { uplevel #0 [list set result $actual]; uplevel #0 [list expr $expected] }
customMatch expr ::tcltest::ExprMatch

proc read_tsv {file} {
    set fh [open $file]; set rows {}; set head {}
    while {[gets $fh line] >= 0} {
        if {[string match "#*" $line] || [string trim $line] eq ""} continue
        set f [split $line \t]
        if {$head eq ""} { set head $f; continue }
        set d {}; foreach k $head v $f { dict set d $k $v }
        lappend rows $d
    }
    close $fh
    return $rows
}

# ---- fresh results -----------------------------------------------------------------------------------------
set inputs [concat [glob [file join $root analysis *.tcl]] [glob [file join $root xschem analysis *.sch]] \
                [list [file join $root sim runner.tcl] [file join $root sim benches.tsv]]]
set results [lmap f {crosscheck.tsv chosen.tsv limits.tsv devices.tsv noise.tsv peak_gmid.tsv failed_points.tsv} { file join $out $f }]
set stale 0
foreach r $results { if {![file exists $r]} { set stale 1 } }
if {!$stale} {
    set oldest [tcl::mathfunc::min {*}[lmap r $results { file mtime $r }]]
    foreach f $inputs { if {[file mtime $f] > $oldest} { set stale 1 } }
}
set hand_rc 0
if {$stale} {
    puts "  running analysis/hand.tcl (results missing or older than their inputs)"
    set hand_rc [catch {exec tclsh [file join $root analysis hand.tcl] 2>@1} hand_log]
    if {$hand_rc} { puts $hand_log }
}
test hand-runs {analysis/hand.tcl ran without error and left its results} -body {
    expr {$hand_rc == 0 && [llength [lmap r $results { if {[file exists $r]} { set r } else continue }]] == [llength $results]}
} -result 1

# planted failing points: hand.tcl run in a copy of the design (its own build/ and doc/) with the plant applied
source [file join $root tests plant.tcl]
test hand-plant-scan-width "planted hand_plant_scan_width.patch: the scan points of a 1 um width are named with their error, and hand.tcl exits 1" -body {
    set copy [plant::copy [file join $root build tests hand scan_width]]
    # hand.tcl reads the requirements from tests/fixtures, which the design copy leaves out
    file copy [file join $root tests fixtures] [file join $copy tests fixtures]
    plant::apply $copy tests/cases/hand_plant_scan_width.patch
    set t0 [clock milliseconds]
    set rc [catch {exec [info nameofexecutable] [file join $copy analysis hand.tcl] 2>@1} log]
    set pts [read_tsv [file join $copy build hand failed_points.tsv]]
    set fh [open [file join $copy doc hand_analysis.md]]; set md [read $fh]; close $fh
    puts [format "  scan width: %.0f s, %d failed points, first: %s" [expr {([clock milliseconds] - $t0) / 1000.0}] [llength $pts] \
              [expr {[llength $pts] ? [join [dict values [lindex $pts 0]] {: }] : "-"}]]
    # every failed point is a scan point of the planted width, with its error, and none is anything else
    set other [lmap r $pts {expr {[string match "ENC scan * W=1 *" [dict get $r point]] && [string match "*outside the swept range*" [dict get $r error]] ? [continue] : $r}}]
    list $rc [regexp -line {^hand\.tcl: \d+ point\(s\) failed} $log] [regexp -all -line {^hand: FAILED ENC scan \S+ L=\S+ W=1 } $log] \
        [llength $pts] [llength $other] [regexp -all -line {^  - ENC scan \S+ L=\S+ W=1 .*outside the swept range} $md]
} -result {1 1 64 64 0 64}
if {$hand_rc} { cleanupTests; return }

test no-failed-points {no device-table or ENC-scan point failed (build/hand/failed_points.tsv holds none)} -body {
    lmap r [read_tsv [file join $out failed_points.tsv]] {dict get $r point}
} -result {}

set xc [read_tsv [file join $out crosscheck.tsv]]
set chosen [dict create]
foreach r [read_tsv [file join $out chosen.tsv]] { dict set chosen [dict get $r key] [dict get $r value] }

# ---- independent recomputation of the hand ENC ------------------------------------------------------------
# opts: cgg (override), gamma (override), flicker 0/1
proc hand_enc {r args} {
    set o [dict merge [dict create flicker 1] $args]
    dict with r {}
    set cgg [expr {[dict exists $o cgg] ? [dict get $o cgg] : $cgg_hand_F}]
    set g [expr {[dict exists $o gamma] ? [dict get $o gamma] : $gamma}]
    set Cin [expr {$cdet_F + $cpar_F + $cgg}]
    set white [enc_model::enc_series_white $Cin $gm_hand_S $g $tp_s 3 $T_K]
    set fs {}; set sv {}
    for {set i 0} {$i <= 200} {incr i} {
        set f [expr {pow(10, 1.0 + $i*0.05)}]
        lappend fs $f
        lappend sv [expr {[dict get $o flicker] ? $AfWL_V2um2/($W_um*$L_um)*pow(1e3,$ef-1.0)/pow($f,$ef) : 0.0}]
    }
    set fl [enc_model::enc_from_psd 3 $tp_s $Cin $fs $sv 0.0]
    set par [enc_model::enc_parallel $ileak_A $rf_ohm $T_K $tp_s 3]
    return [dict create white $white flicker $fl parallel $par total [expr {sqrt($white**2+$fl**2+$par**2)}]]
}
# the verdict: total and every contribution within TOL of the bench
proc verdict {h r} {
    set bench [dict create total [dict get $r enc_bench] white [dict get $r bench_white] \
                   flicker [dict get $r bench_flicker] parallel [dict get $r bench_parallel]]
    set bad {}
    dict for {k b} $bench {
        if {abs([dict get $h $k]-$b)/$b > $::TOL} { lappend bad [format "%s %+.1f%%" $k [expr {100*([dict get $h $k]-$b)/$b}]] }
    }
    return $bad
}

foreach r $xc {
    set c [dict get $r corner]
    set h [hand_enc $r]
    test xcheck-$c "hand ENC vs ngspice .noise through an ideal CR-RC^3 at $c: total and each contribution within 15 %" -body {
        puts [format "  %s: hand %.1f e- (white %.1f, 1/f %.1f, parallel %.1f) vs .noise %.1f e- (%.1f, %.1f, %.1f): %+.1f %%" $c \
                  [dict get $h total] [dict get $h white] [dict get $h flicker] [dict get $h parallel] [dict get $r enc_bench] \
                  [dict get $r bench_white] [dict get $r bench_flicker] [dict get $r bench_parallel] \
                  [expr {100*([dict get $h total]-[dict get $r enc_bench])/[dict get $r enc_bench]}]]
        verdict $h $r
    } -result {}
    test xcheck-consistent-$c "the report's hand ENC is the independent recomputation ($c)" -body {
        expr {abs([dict get $h total]-[dict get $r enc_hand])/[dict get $r enc_hand]}
    } -match expr -result {$result < 0.01}
    test xcheck-bench-sane-$c "bench: integ() and ngspice's onoise_total agree, bench op matches the extracted device ($c)" -body {
        expr {abs([dict get $r vrms_bench_V]-[dict get $r vrms_ngtotal_V])/[dict get $r vrms_bench_V] < 0.02 &&
              abs([dict get $r cgg_bench_F]-[dict get $r cgg_hand_F])/[dict get $r cgg_bench_F] < 0.05 &&
              abs([dict get $r gm_bench_S]-[dict get $r gm_hand_S])/[dict get $r gm_bench_S] < 0.05}
    } -result 1
    foreach {name ov} {drop-cgg {cgg 0.0} textbook-gamma {gamma 0.6666667} no-flicker {flicker 0}} {
        test xcheck-can-fail-$name-$c "a wrong hand model ($name) is rejected by the same check ($c)" -body {
            set bad [verdict [hand_enc $r {*}$ov] $r]
            puts "  $c $name: rejected on $bad"
            llength $bad
        } -match expr -result {$result > 0}
    }
}

# ---- device data --------------------------------------------------------------------------------------------
set peaks [read_tsv [file join $out peak_gmid.tsv]]
proc peak {corner L type} {
    foreach p $::peaks { if {[dict get $p corner] eq $corner && [dict get $p L_um] == $L && [dict get $p type] eq $type} { return [dict get $p peak_gmid] } }
    error "no peak for $corner $L $type"
}
test gmid-weak-inversion {nfet gm/ID in weak inversion between 20 and 35 at 27 C (both lengths)} -body {
    list [expr {[peak tt 0.15 nfet] > 20 && [peak tt 0.15 nfet] < 35}] [expr {[peak tt 0.5 nfet] > 20 && [peak tt 0.5 nfet] < 35}]
} -result {1 1}
test gmid-cold {weak-inversion gm/ID is higher at -40 C than at 27 C (kT/q)} -body {
    expr {[peak ss 0.15 nfet] > [peak tt 0.15 nfet]}
} -result 1
test ft-chosen {fT of the chosen input device is in the GHz range} -body {
    set ft [dict get $chosen ft_tt_Hz]
    puts [format "  fT at the chosen point: %.2f GHz, gm/ID %.1f" [expr {$ft/1e9}] [dict get $chosen gmid_tt]]
    expr {$ft > 1e9 && $ft < 50e9}
} -result 1
test ft-length {at equal density the longer device is slower} -body {
    set d [read_tsv [file join $out devices.tsv]]
    set f15 ""; set f50 ""
    foreach r $d {
        if {[dict get $r corner] eq "tt" && [dict get $r type] eq "nfet" && [dict get $r idw_A_per_um] == 1e-6} {
            if {[dict get $r L_um] == 0.15} { set f15 [dict get $r ft_Hz] } else { set f50 [dict get $r ft_Hz] }
        }
    }
    expr {$f15 > 2*$f50}
} -result 1
test noise-fit {nfet L 0.15 noise fits: gamma between 0.5 and 3, fit error below 10 %} -body {
    set bad {}
    foreach r [read_tsv [file join $out noise.tsv]] {
        if {[dict get $r type] ne "nfet" || [dict get $r L_um] != 0.15} continue
        if {[dict get $r gamma] < 0.5 || [dict get $r gamma] > 3 || [dict get $r fit_err] > 0.10} { lappend bad $r }
    }
    set bad
} -result {}

# ---- limits, report, figures ------------------------------------------------------------------------------
set brief [read_tsv [file join $root tests fixtures requirements.tsv]]
set lim [read_tsv [file join $out limits.tsv]]
test limits-complete {every brief row has one decision with a reason} -body {
    set ids [lsort [lmap b $brief { dict get $b id }]]
    set got [lsort [lmap l $lim { dict get $l id }]]
    set bad {}
    foreach l $lim {
        if {[dict get $l decision] ni {confirm revise} || [string length [dict get $l reason]] < 20} { lappend bad [dict get $l id] }
    }
    list [expr {$ids eq $got}] $bad
} -result {1 {}}
test limits-confirm-keeps-brief {a confirmed row keeps the brief's figures} -body {
    set bad {}
    foreach b $brief {
        foreach l $lim {
            if {[dict get $l id] ne [dict get $b id] || [dict get $l decision] ne "confirm"} continue
            foreach {k bk} {proposed_limit_min min proposed_limit_max max} {
                set x [dict get $l $k]; set y [dict get $b $bk]
                if {($x eq "") != ($y eq "") || ($x ne "" && $x != $y)} { lappend bad "[dict get $b id] $k" }
            }
        }
    }
    set bad
} -result {}
test enc-decision-consistent {the ENC row is confirmed only if the hand ENC at the spec point is below the limit} -body {
    set dec [dict get [lindex [lmap l $lim { if {[dict get $l id] eq "enc"} { set l } else continue }] 0] decision]
    set worst [expr {max([dict get $chosen enc_tt_e], [dict get $chosen enc_ss_e], [dict get $chosen enc_gbp_limited_worst_e])}]
    expr {$dec eq "revise" || $worst < 1000}
} -result 1
test report-figures {doc/hand_analysis.md names the chosen device; the PNGs exist and are below 100 kB} -body {
    set fh [open [file join $root doc hand_analysis.md]]; set md [read $fh]; close $fh
    set ok [string match "*W = [dict get $chosen W_um] um, L = [dict get $chosen L_um] um*" $md]
    foreach p {hand_enc_tp hand_gmid hand_ft hand_enc_width} {
        set f [file join $root doc img $p.png]
        if {![file exists $f] || [file size $f] >= 100000 || ![string match "*img/$p.png*" $md]} { set ok 0 }
    }
    set ok
} -result 1

cleanupTests
