# Threshold trim (bench trim_mc, sim/trim.tcl): figures derived from the session's RESULT rows.
#   ::derive::trim_mc      per run: thresholds in fC from the raw voltages and the measured gain
#   ::derive::trim_by_leak a corner's rows split by the leakage in their names (q:leak2)
#   ::derive::trim_corner  per corner, over the runs: spread before and after trim, trim range / sigma; a run that
#                          is not trimmed (untrimmable, failed, missing) is a case of the gated rows that fails them
#   ::derive::trim_table   the per-corner table (markdown), cold slow corner named
#   ::derive::trim_plots   histograms of the threshold before and after trim per corner (gnuplot pngcairo)
package require math::statistics

namespace eval ::derive {}

proc ::derive::trim_val {rows q} {
    foreach r $rows { if {[lindex $r 0] eq $q} { return [lindex $r 1] } }
    error "derive trim_mc: no $q"
}

# threshold Q = (Vtrip - D) / G: the charge whose peak at AP-AN reaches the discriminator's trip point
#   trim_q_untrim  at the tile's global code, trim code 0          fC
#   trim_q_trim    at the code found by the search                 fC
#   trim_err       trim_q_trim - target                            fC
#   trim_reach_up  how far the trim can raise the threshold (k = +255), trim_reach_dn lower it (k = -255)   fC
#   trim_lsb_fc    mean trim step over the run's range             fC
proc ::derive::trim_mc {rows} {
    set g [trim_val $rows trim_gain]
    if {$g <= 0} { error "derive trim_mc: gain $g V/fC" }
    set vtu [trim_val $rows trim_vtrip_untrim]
    set qu [expr {($vtu - [trim_val $rows trim_d0_untrim]) / $g}]
    set qt [expr {([trim_val $rows trim_vtrip_trim] - [trim_val $rows trim_d0_trim]) / $g}]
    set qhi [expr {($vtu - [trim_val $rows trim_d0_kmax]) / $g}]
    set qlo [expr {($vtu - [trim_val $rows trim_d0_kmin]) / $g}]
    set target [trim_val $rows trim_target]
    return [list [list trim_q_untrim $qu fC] [list trim_q_trim $qt fC] [list trim_err [expr {$qt - $target}] fC] \
                [list trim_reach_up [expr {$qhi - $qu}] fC] [list trim_reach_dn [expr {$qu - $qlo}] fC] \
                [list trim_lsb_fc [expr {($qhi - $qlo) / 510.0}] fC]]
}

# a quantity's name -> {name-without-leakage tag}: trim_q_untrim:leak2 -> {trim_q_untrim :leak2}, op_vin:trimmed:leak0 ->
# {op_vin:trimmed :leak0}; a name with no leakage -> {name ""}
proc ::derive::trim_leak_tag {q} {
    if {[regexp {^(.*)(:leak[^:]+)$} $q -> base tag]} { return [list $base $tag] }
    return [list $q ""]
}

# rows {quantity value unit run} -> dict tag -> the rows of that leakage with the tag taken off their names
proc ::derive::trim_by_leak {rows} {
    set by [dict create]
    foreach r $rows {
        lassign [trim_leak_tag [lindex $r 0]] q tag
        dict lappend by $tag [lreplace $r 0 0 $q]
    }
    return $by
}

# the leakage of a tag in uA (":leak2" -> 2), "-" for none
proc ::derive::trim_leak_ua {tag} { expr {[regexp {^:leak(.+)$} $tag -> ua] ? $ua : "-"} }

# rows: {quantity value unit run} of one corner and one leakage, every run; runs: the run numbers the corner was
# given (a run with no row at all is missing), or "" for the runs the rows hold. Returns {quantity value unit} rows:
#   trim_mean, trim_sigma        untrimmed threshold over the runs                         fC
#   trim_range_lo, trim_range_hi the untrimmed thresholds the trim can bring to target:
#                                target - min(reach_up) .. target + min(reach_dn)          fC
#   trim_range_sigma             min(mean - range_lo, range_hi - mean) / sigma (the range about the corner's
#                                mean, in untrimmed sigma; spec >= 4)                      sigma
#   trim_residual_rms            rms of (trimmed threshold - target) over the runs (spec <= 0.05)   fC rms
#   trim_residual_sigma          stdev of the trimmed thresholds                           fC
#   trim_untrimmable             runs whose error after trim exceeds one trim LSB, or whose search failed  count
#   trim_leak_shift_mean, _min   resting-level shift of the draws from 0 uA (at a leakage above 0)          V
#   trim_step_ms_mean, trim_run_s_mean                                                     ms, s
# and, per run that is not trimmed, a case of the gated rows whose value is a word, not a number: make check fails
# the row on it and names the run (a run is never dropped from a row):
#   trim_residual_rms:run<R>     untrimmable (error after trim above one trim LSB), failed (its search failed),
#                                missing (no row of the run)
#   trim_range_sigma:run<R>      failed, missing (the run's range and threshold are not in the figure)
proc ::derive::trim_corner {rows {runs ""}} {
    set by {}
    set failed {}
    set seen {}
    foreach r $rows {
        dict lappend by [lindex $r 0] [lindex $r 1]
        if {[lindex $r 0] eq "trim_failed"} { lappend failed [lindex $r 3] }
        lappend seen [lindex $r 3]
    }
    set missing [lmap k $runs {expr {$k in $seen ? [continue] : $k}}]
    set out {}
    foreach k [lsort -real -unique $failed] {
        lappend out [list trim_residual_rms:run$k failed -] [list trim_range_sigma:run$k failed -]
    }
    foreach k $missing {
        lappend out [list trim_residual_rms:run$k missing -] [list trim_range_sigma:run$k missing -]
    }
    if {![dict exists $by trim_q_untrim] && [llength $out]} {
        # no run trimmed: the failures are the figures
        return [concat $out [list [list trim_untrimmable [expr {[llength $failed] + [llength $missing]}] count] [list trim_runs 0 count]]]
    }
    foreach q {trim_q_untrim trim_q_trim trim_err trim_reach_up trim_reach_dn trim_lsb_fc trim_target} {
        if {![dict exists $by $q]} { error "derive trim_corner: no $q" }
    }
    set qu [dict get $by trim_q_untrim]
    set n [llength $qu]
    if {$n < 2} {
        if {![llength $out]} { error "derive trim_corner: $n runs" }
        return [concat $out [list [list trim_untrimmable [expr {[llength $failed] + [llength $missing]}] count] [list trim_runs $n count]]]
    }
    set mean [math::statistics::mean $qu]
    set sigma [math::statistics::stdev $qu]
    set target [lindex [dict get $by trim_target] 0]
    set lo [expr {$target - [tcl::mathfunc::min {*}[dict get $by trim_reach_up]]}]
    set hi [expr {$target + [tcl::mathfunc::min {*}[dict get $by trim_reach_dn]]}]
    set rs [expr {$sigma > 0 ? min($mean - $lo, $hi - $mean) / $sigma : 0}]
    set s2 0.0
    foreach e [dict get $by trim_err] { set s2 [expr {$s2 + $e * $e}] }
    set rms [expr {sqrt($s2 / $n)}]
    set lsb [math::statistics::mean [dict get $by trim_lsb_fc]]
    set bad 0
    foreach r $rows {
        if {[lindex $r 0] eq "trim_err" && abs([lindex $r 1]) > $lsb} {
            incr bad
            lappend out [list trim_residual_rms:run[lindex $r 3] untrimmable -]
        }
    }
    # runs whose search failed (no settled state, no trip found) or that are missing count as untrimmable too
    incr bad [expr {[llength $failed] + [llength $missing]}]
    lappend out [list trim_mean $mean fC] [list trim_sigma $sigma fC] [list trim_range_lo $lo fC] \
                 [list trim_range_hi $hi fC] [list trim_range_sigma $rs sigma] [list trim_residual_rms $rms fC] \
                 [list trim_residual_sigma [math::statistics::stdev [dict get $by trim_q_trim]] fC] \
                 [list trim_untrimmable $bad count] [list trim_runs $n count] [list trim_lsb_fc_mean $lsb fC]
    if {[dict exists $by trim_leak_shift]} {
        lappend out [list trim_leak_shift_mean [math::statistics::mean [dict get $by trim_leak_shift]] V] \
            [list trim_leak_shift_min [tcl::mathfunc::min {*}[dict get $by trim_leak_shift]] V]
    }
    foreach {q u} {trim_step_ms ms trim_run_s s} {
        if {[dict exists $by $q]} { lappend out [list ${q}_mean [math::statistics::mean [dict get $by $q]] $u] }
    }
    return $out
}

proc ::derive::trim_rows {rows} {
    set out {}
    foreach r $rows {
        if {[llength $r] == 10} { lappend out [dict create bench [lindex $r 0] view [lindex $r 1] corner [lindex $r 2] \
            temp [lindex $r 3] vdd [lindex $r 4] run [lindex $r 5] seed [lindex $r 6] quantity [lindex $r 7] \
            value [lindex $r 8] unit [lindex $r 9]] } else { lappend out $r }
    }
    return $out
}

# rows in the runner's columns (lists or dicts); writes the markdown table to file
proc ::derive::trim_table {rows file} {
    set rows [trim_rows $rows]
    set stats {}
    foreach r $rows {
        if {[dict get $r run] ne "all"} continue
        lassign [trim_leak_tag [dict get $r quantity]] q tag
        set c "[regsub {_mm$} [dict get $r corner] {}]/[dict get $r temp]/[dict get $r vdd]"
        dict set stats [list $c [trim_leak_ua $tag]] $q [dict get $r value]
    }
    set lines [list "| corner | leakage (uA) | runs | mean (fC) | sigma (fC) | trim range (fC) | range/sigma | residual rms (fC) | untrimmable | shift from 0 uA (mV) | ms/step | s/run |" \
                   "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    foreach key [lsort [dict keys $stats]] {
        lassign $key c ua
        set s [dict get $stats $key]
        if {![dict exists $s trim_mean]} continue
        set name $c
        if {[string match ss*/-40/* $c]} { append name " (cold slow)" }
        # (a string: expr would make "+37.0" a number again)
        set shift "-"
        if {[dict exists $s trim_leak_shift_mean]} { set shift [format %+.1f [expr {[dict get $s trim_leak_shift_mean] * 1e3}]] }
        lappend lines [format "| %s | %s | %d | %.3f | %.3f | %.2f .. %.2f | %.2f | %.4f | %d | %s | %s | %s |" $name $ua \
            [expr {int([dict get $s trim_runs])}] [dict get $s trim_mean] [dict get $s trim_sigma] [dict get $s trim_range_lo] \
            [dict get $s trim_range_hi] [dict get $s trim_range_sigma] [dict get $s trim_residual_rms] \
            [expr {int([dict get $s trim_untrimmable])}] \
            $shift \
            [expr {[dict exists $s trim_step_ms_mean] ? [format %.0f [dict get $s trim_step_ms_mean]] : "-"}] \
            [expr {[dict exists $s trim_run_s_mean] ? [format %.1f [dict get $s trim_run_s_mean]] : "-"}]]
    }
    file mkdir [file dirname $file]
    set fh [open $file w]; puts $fh [join $lines \n]; close $fh
    return $file
}

# histograms before / after trim per corner and leakage: build/plots/trim_hist_<corner>_<temp>_<vdd>[_extracted][_leak<L>].png
proc ::derive::trim_plots {rows dir} {
    set rows [trim_rows $rows]
    file mkdir $dir
    set data {}
    foreach r $rows {
        lassign [trim_leak_tag [dict get $r quantity]] q tag
        if {$q ni {trim_q_untrim trim_q_trim}} continue
        set c "[regsub {_mm$} [dict get $r corner] {}]_[dict get $r temp]_[dict get $r vdd][expr {[dict get $r view] eq "schematic" ? "" : "_[dict get $r view]"}][string map {: _} $tag]"
        dict lappend data $c $q [dict get $r value]
    }
    set made {}
    dict for {c d} $data {
        set qu {}; set qt {}
        foreach {q v} $d { if {$q eq "trim_q_untrim"} { lappend qu $v } else { lappend qt $v } }
        set dat [file join $dir trim_hist_$c.dat]
        set fh [open $dat w]
        foreach a $qu b $qt { puts $fh "$a $b" }
        close $fh
        set png [file join $dir trim_hist_$c.png]
        set lo [tcl::mathfunc::min {*}$qu {*}$qt]; set hi [tcl::mathfunc::max {*}$qu {*}$qt]
        set w [expr {max(($hi - $lo) / 40.0, 0.01)}]
        set gp [join [list \
            "set terminal pngcairo size 900,500" "set output '$png'" \
            "set title 'threshold before / after trim, [string map {_ { / }} $c], [llength $qu] runs'" \
            "set xlabel 'threshold (fC)'" "set ylabel 'runs'" "set style fill solid 0.5" "bw = $w" \
            "bin(x) = bw * floor(x / bw) + bw / 2" "set boxwidth bw" \
            "plot '$dat' using (bin(\$1)):(1) smooth freq with boxes title 'untrimmed', '$dat' using (bin(\$2)):(1) smooth freq with boxes title 'trimmed'"] \n]
        set g [open "|gnuplot 2>@1" w]; puts $g $gp; close $g
        lappend made $png
    }
    return $made
}
