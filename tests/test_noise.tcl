# Noise (issue 4): Rice inversion and ENC derivation in Tcl; the transient-noise bench at tt with a fixed seed on a
# 1 us record (planted in a copy of the design, shorter than the sized one; the record-sizing gate must call it
# short): same seed -> same waveform, other seed -> another, rms against .noise within the
# statistical tolerance the bench computes from the record, and a planted 1.5x mis-sizing of the sources caught.
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root sim runner.tcl]
source [file join $root analysis enc_model.tcl]
source [file join $root tests plant.tcl]
if {[info commands ::noise::record_sizing] eq ""} { source [file join $root sim noise.tcl] }
set tclsh [info nameofexecutable]
set out [file join $root build tests noise]
file mkdir $out

proc near {a b tol} { expr {abs($a - $b) <= $tol * abs($b)} }

test rice-closed {series-white Rice rate of CR-RC^3 equals the closed form 3/(2 pi tp); inversion returns tp} -body {
    set r [::noise::rice_rate 8e-9 1e-18 0 0 0]
    list [near $r [::enc_model::rice_rate_closed 3 8e-9 series] 1e-4] [near [::noise::rice_tp $r 1e-18 0 0 0] 8e-9 1e-4] \
        [near [::noise::rice_rate 8e-9 0 0 1e-24 0] [::enc_model::rice_rate_closed 3 8e-9 parallel] 1e-4]
} -result {1 1 1}

test rice-mix-matters {with the channel's mix (1/f series + parallel) the rate differs from series white: a series-only inversion would be off} -body {
    set mix [::noise::rice_rate 8e-9 0 4.47e-10 9.92e-24 0]
    expr {abs($mix / [::enc_model::rice_rate_closed 3 8e-9 series] - 1) > 0.15}
} -result 1

proc case_rows {} {
    global root
    set rows {}
    foreach r [runner::read_tsv [file join $root tests cases noise_rows.tsv]] { lappend rows [list [dict get $r quantity] [dict get $r value] [dict get $r unit] 0] }
    return $rows
}

test rice-derive {derive::rice_crossings (2 MHz high-pass as the bench): rates made at 8 ns give 8 ns (0 %); a doubled rate (planted) is reported far above 15 %; the spec row holds every code, so one wrong code of four fails it} -body {
    set mix {0 4.47e-10 9.92e-24 0}
    set r8 [::noise::rice_rate 8e-9 {*}$mix 3 5e-12 2e6]
    set rows {}
    foreach {c rate} [list 9 $r8 6 $r8 5 $r8 8 [expr {2 * $r8}]] {
        lappend rows [list rice_rate:code$c $rate Hz 0] [list rice_tp_meas:code$c 8.0 ns 0] [list rice_ncross:code$c 400 1 0]
        foreach k {ew ef iw if} v $mix { lappend rows [list rice_src_$k:code$c $v x 0] }
    }
    set e {}
    foreach d [::derive::rice_crossings $rows] { dict set e [lindex $d 0] [lindex $d 1] }
    set row [lmap k [dict keys $e rice_peaking_error*] {dict get $e $k}]
    list [llength $row] [expr {[dict get $e rice_peaking_error:code9] < 0.1}] [expr {[dict get $e rice_peaking_error:code8] > 15}] \
        [expr {[tcl::mathfunc::max {*}$row] > 15}] [dict exists $e rice_peaking_error]
} -result {4 1 1 1 0}

test enc-derive {the enc row is given at codes 4 and 5 (bracketing 8 ns) for both feedback settings at 2 uA; check.tcl takes the worst} -body {
    set d {}
    foreach r [::derive::enc_noise [case_rows]] { dict set d [lindex $r 0] [lindex $r 1] }
    list [lsort [lsearch -all -inline -glob [dict keys $d] enc:*]] [dict get $d enc:code5:rf50] [dict get $d enc_leak0:code4:rf50]
} -result {{enc:code4:rf25 enc:code4:rf50 enc:code5:rf25 enc:code5:rf50} 1958.99 1834.48}

test enc-derive-missing {no ENC at codes 4/5 is an error, not a silent pass} -body {
    ::derive::enc_noise [lrange [case_rows] end end]
} -returnCodes error -match glob -result {*no ENC at codes 4/5*}

# --- transient noise, 1 us records ----------------------------------------------------------------------------
# copies of the design: the bench's record cut to 1 us (short, and short2 for the same run a second time in a work
# folder of its own), and that with its sources mis-sized 1.5x
set short [plant::copy [file join $out short]]
plant::apply $short tests/cases/plant_sim_trnoise_short.patch
set short2 [plant::copy [file join $out short2]]
plant::apply $short2 tests/cases/plant_sim_trnoise_short.patch
set missized [plant::copy [file join $out missized]]
plant::apply $missized tests/cases/plant_sim_trnoise_short.patch
plant::apply $missized tests/cases/plant_sim_trnoise_missized.patch
# the copy's run.tcl, in the copy (the runner names its work folder by bench, corner and seed: two runs at once are
# in two copies)
proc trs {name copy seed} {
    global tclsh out
    set f [file join $out $name.tsv]
    file delete -force $f
    return [plant::pipe $copy $tclsh sim/run.tcl -bench trnoise_static -corner tt -temp 27 -vdd 1.80 -seed $seed -out $f]
}
# each run's output kept in <name>.log beside its results, so a failed run says why
proc wait_all {chs names} {
    global out
    foreach ch $chs n $names {
        set o [read $ch]; catch {close $ch}
        set fh [open [file join $out $n.log] w]; puts $fh $o; close $fh
    }
}
proc res {name} {
    global out
    if {![file exists [file join $out $name.tsv]]} {
        set fh [open [file join $out $name.log]]; set o [read $fh]; close $fh
        error "run $name gave no results: [lindex [split [string trim $o] \n] end]"
    }
    set d {}
    foreach r [runner::read_tsv [file join $out $name.tsv]] { dict set d [dict get $r quantity] [dict get $r value] }
    return $d
}
# two ngspice at a time (machine shared)
wait_all [list [trs a $short 5] [trs b $short2 5]] {a b}
wait_all [list [trs c $short 6] [trs d $missized 5]] {c d}

proc samples {d} { lmap k {0 1 2 3 4 5 6 7} { dict get $d trn_sample:$k } }

test seed-same {two runs with seed 5 give the same waveform (8 samples over the record, every digit)} -body {
    expr {[samples [res a]] eq [samples [res b]]}
} -result 1

test seed-other {seed 6 gives another waveform} -body {
    set n 0
    foreach x [samples [res a]] y [samples [res c]] { if {$x != $y} { incr n } }
    expr {$n >= 6}
} -result 1

test trnoise-agrees {static case: transient rms against .noise within 3 sigma of the record-length statistics (and 3 sigma < 30 %)} -body {
    set d [res a]
    set s [dict get $d trn_stat_sigma]
    list [expr {abs([dict get $d trn_deviation]) <= 3 * $s}] [expr {3 * $s < 30}]
} -result {1 1}

test trnoise-planted {sources mis-sized 1.5x (planted) are caught: deviation beyond 3 sigma} -body {
    set d [res d]
    expr {abs([dict get $d trn_deviation]) > 3 * [dict get $d trn_stat_sigma]}
} -result 1

# --- the CI forms' records are as long as their statistics need -----------------------------------------------
# 3 sigma of a record's own statistical error must fit inside the limit of the figure it measures (sim/noise.tcl,
# record_sizing). trnoise_static: rms error 0.5 sqrt(int S^2 df / (T sigma^4)) from .noise, record T sized by the
# bench to 1/3 of the limit; rice_crossings: 1/sqrt(N) at the crossings the record was sized for, per code (401 for
# 15 %). Limits from spec/channel_spec.tsv, corners from spec/corners.tsv (ci); figures from make sim's results
# (run here when make sim has not run).
proc spec_limits {} {
    global root
    set l [dict create]
    foreach r [runner::read_tsv [file join $root spec channel_spec.tsv]] {
        if {[dict get $r id] in {trnoise_agreement rice_peaking_error}} { dict set l [dict get $r id] [dict get $r limit_max] }
    }
    return $l
}
proc ci_rows {bench} {
    global root tclsh
    set f [file join $root build results $bench.schematic.tsv]
    if {![file exists $f]} { exec $tclsh [file join $root sim run.tcl] -bench $bench -mode ci 2>@1 }
    lmap r [runner::read_tsv $f] {list [dict get $r corner]/[dict get $r temp]/[dict get $r vdd] [dict get $r quantity] [dict get $r value]}
}
test noise-records-sized {at every CI corner 3 sigma of each noise record's statistical error fits inside its spec limit (trnoise rms; Rice count, four codes)} -body {
    set lim [spec_limits]
    set rows [concat [ci_rows trnoise_static] [ci_rows rice_crossings]]
    set want [lsort [lmap c [runner::corner_set ci] {join [list [dict get $c corner] [dict get $c temp] [dict get $c vdd]] /}]]
    set bad {}
    set seen [dict create]
    foreach x [::noise::record_sizing $rows $lim] {
        lassign $x c q s3 l v
        dict lappend seen $c [lindex [split $q :] 0]
        if {$v ne "ok"} { lappend bad [format "%s %s: 3 sigma %.2f %% > %s %%" $c $q $s3 $l] }
    }
    set cover [lmap c $want {expr {[dict exists $seen $c] ? [llength [dict get $seen $c]] : 0}}]
    list [dict keys $lim] [lsort [dict keys $seen]] $cover $bad
} -result {{trnoise_agreement rice_peaking_error} {ff_ll/85/1.89 ss_hh/-40/1.71 tt/27/1.80} {5 5 5} {}}

test noise-sizing-gate {the sizing gate at its limit: records 1 % too short fail, 1 % inside pass (both benches)} -body {
    set lim [spec_limits]
    set st [expr {[dict get $lim trnoise_agreement] / 3.0}]
    set nt [expr {(300.0 / [dict get $lim rice_peaking_error])**2}]
    set v {}
    foreach k {1.01 0.99} { lappend v [lindex [::noise::record_sizing [list [list c trn_stat_sigma [expr {$st * $k}]]] $lim] 0 end] }
    foreach k {0.98 1.02} { lappend v [lindex [::noise::record_sizing [list [list c rice_nexp:code7 [expr {$nt * $k}]]] $lim] 0 end] }
    set v
} -result {short ok short ok}

test trnoise-short-record {the planted 1 us record (the seed runs') is called short by the sizing gate: 3 sigma above the limit} -body {
    set d [res a]
    set g [lindex [::noise::record_sizing [list [list tt/27/1.80 trn_stat_sigma [dict get $d trn_stat_sigma]]] [spec_limits]] 0]
    list [expr {[dict get $d trn_record] == 1e-6}] [lindex $g end]
} -result {1 short}

cleanupTests
