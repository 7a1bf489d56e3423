# Derived figures of the noise benches (issue 4). Sourced by sim/derive.tcl.
# enc: the spec row, 2 uA, 5 pF, at the two codes that bracket 8 ns (4: 7.7 ns, 5: 8.2 ns in spec/peaking_codes.tsv)
# and both feedback settings; check.tcl holds the worst of them. Other ENC figures carry their own names.
if {[info commands ::noise::rice_tp] eq ""} { source [file join [file dirname [info script]] noise.tcl] }

proc ::derive::enc_noise {rows} {
    set out {}
    foreach r $rows {
        lassign $r q v u
        if {![regexp {^enc_case:leak(\d+):rf(\d):code(\d)$} $q -> lk rf c]} continue
        set rfk [expr {$rf ? "rf25" : "rf50"}]
        if {$lk == 2 && $c in {4 5}} { lappend out [list enc:code$c:$rfk $v e-] }
        if {$lk == 2 && $rf == 0} { lappend out [list enc_vs_code:code$c $v e-] }
        if {$c in {4 5}} { lappend out [list enc_leak$lk:code$c:$rfk $v e-] }
    }
    if {![llength [lsearch -all -glob [lmap o $out {lindex $o 0}] enc:*]]} { error "derive enc_noise: no ENC at codes 4/5" }
    return $out
}

# the bench counts crossings after a first-order 2 MHz high-pass (RHP/CHP in the transient-noise benches)
set ::noise::rice_fhp 2e6

# Rice: peaking time predicted from the crossing rate (CR-RC^3, the code's fitted noise mix) against the measured one
proc ::derive::rice_crossings {rows} {
    set d [dict create]
    foreach r $rows {
        lassign $r q v
        if {[regexp {^(rice_[a-z_]+):code(\d)$} $q -> k c]} { dict set d $c $k $v }
    }
    set out {}
    dict for {c x} $d {
        foreach k {rice_rate rice_tp_meas rice_src_ew rice_src_ef rice_src_iw rice_src_if rice_ncross} {
            if {![dict exists $x $k]} { error "derive rice_crossings: $k missing for code $c" }
        }
        set tp [::noise::rice_tp [dict get $x rice_rate] [dict get $x rice_src_ew] [dict get $x rice_src_ef] \
                    [dict get $x rice_src_iw] [dict get $x rice_src_if] 3 5e-12 $::noise::rice_fhp]
        set tpm [dict get $x rice_tp_meas]
        lappend out [list rice_tp_pred:code$c [expr {$tp * 1e9}] ns]
        set e [expr {abs($tp * 1e9 / $tpm - 1) * 100}]
        lappend out [list rice_error:code$c $e %]
        # the spec row holds every code: the worst code decides
        lappend out [list rice_peaking_error:code$c $e %]
        # counting statistics: relative error of the rate ~ 1/sqrt(crossings) (Poisson bound; crossings of
        # band-limited noise are more regular, so this is conservative)
        lappend out [list rice_stat_sigma:code$c [expr {100.0 / sqrt(max(1.0, [dict get $x rice_ncross]))}] %]
    }
    return $out
}

# S-curves: median and width per charge (erfc fit of the threshold scan), gain = slope of median against the measured
# charge, width in electrons with that gain, and the same with the .noise rms of this setting (band from 1 MHz).
proc ::derive::scurve_noise {rows} {
    set sc [::noise::scurves $rows]
    if {[dict size $sc] < 3} { error "derive scurve_noise: fewer than 3 charges" }
    set qs {}; set mus {}
    dict for {c d} $sc { lappend qs [dict get $d charge]; lappend mus [dict get $d mu] }
    lassign [::math::statistics::linear-model $qs $mus] a gain
    set out [list [list sc_gain $gain mV/fC]]
    # the noiseless train's own amplitudes (sc_peak0): the gain the S-curve medians must reproduce
    set p0 [values $rows sc_peak0]
    if {[dict size $p0] == [dict size $sc]} {
        set q0 {}; set a0 {}
        dict for {c d} $sc { lappend q0 [dict get $d charge]; lappend a0 [dict get $p0 q$c] }
        lassign [::math::statistics::linear-model $q0 $a0] b0 g0
        lappend out [list sc_gain_noiseless $g0 mV/fC] [list sc_gain_error [expr {($gain - $g0) / $g0 * 100.0}] %]
    }
    set vrms {}
    foreach r $rows { if {[lindex $r 0] eq "sc_noise_rms_band"} { set vrms [lindex $r 1] } }
    set mvpe [expr {$gain * 1.602176634e-4}]
    dict for {c d} $sc {
        lappend out [list sc_median:q$c [dict get $d mu] mV] [list sc_width:q$c [dict get $d sigma] mV]
        lappend out [list sc_enc:q$c [expr {[dict get $d sigma] / $mvpe}] e-]
    }
    if {$vrms ne ""} { lappend out [list sc_enc_noise_band [expr {$vrms * 1e3 / $mvpe}] e-] }
    return $out
}
