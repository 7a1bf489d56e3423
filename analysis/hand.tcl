#!/usr/bin/env tclsh
# hand.tcl -- Milestone 1: the hand analysis of the Beam-Trim channel, written as code.
#
#   tclsh analysis/hand.tcl
#
# 1. extracts nfet_01v8 / pfet_01v8 data from ngspice through the runner (analysis/devices.tcl):
#    gm/ID, ID/W, fT = gm/(2 pi (cgg+cgso+cgdo)), gds, gamma and area-normalised flicker, at tt/27 C/1.80 V and
#    ss/-40 C/1.71 V, L = 0.15 and 0.5 um;
# 2. computes the CR-RC^3 ENC (analysis/enc_model.tcl) over peaking time, detector capacitance, width and current;
# 3. chooses the input device, checks headroom, GBP, gain, current budget, polarity and leakage scheme;
# 4. confirms or revises every row of ../shared/spec/requirements.tsv (build/hand/limits.tsv);
# 5. cross-checks the hand ENC against an ngspice .noise of the chosen device with an ideal shaper
#    (xschem/analysis/tb_enc_crosscheck.sch);
# 6. writes doc/hand_analysis.md, doc/img/hand_*.png and build/hand/*.tsv.
#
# A device-table or ENC-scan point that cannot be computed is never dropped: it is named with its error on stderr,
# in build/hand/failed_points.tsv and in the report, and the run exits 1 once the report is written. Device-table
# densities beyond what the sweep reaches are no point of the table; the report names them.
#
# Every figure in the report is computed here or measured by ngspice in this run. Design inputs that are
# choices or estimates (not results) sit in the one dict ::hand::A below and are printed in the report.

package require Tcl 8.6
namespace eval ::hand {
    variable t0 [clock milliseconds]
    variable here [file dirname [file normalize [info script]]]
    variable root [file normalize [file join $here ..]]
}
# the runner runs one ngspice thread per deck and counts the cores itself
source [file join $::hand::root sim runner.tcl]
source [file join $::hand::here enc_model.tcl]
source [file join $::hand::here devices.tcl]
source [file join $::hand::here plot.tcl]

namespace eval ::hand {
    variable q 1.602176634e-19
    variable kB 1.380649e-23
    variable pi [expr {acos(-1.0)}]
    variable out [file join $root build hand]
    variable doc [file join $root doc]
    variable img [file join $root doc img]
    variable n 3
    # ---- stated design inputs: choices and estimates, not results ------------------------------------
    variable A [dict create \
        corners      {{tt 27 1.80} {ss -40 1.71}} \
        lengths      {0.15 0.5} \
        vds          0.3 \
        noise_idw    {0.3e-6 1e-6 4e-6} \
        noise_idw_p  {0.1e-6 0.3e-6 1e-6} \
        ileak        2e-6 \
        rf_list      {50000.0 25000.0} \
        tp_nom       8e-9 \
        tp_list      {4e-9 5e-9 6e-9 7e-9 8e-9 9e-9 10e-9} \
        tp_code      {5e-9 9e-9} \
        cdet_list    {2e-12 3e-12 4e-12 5e-12} \
        cdet_spec    5e-12 \
        cpar         0.3e-12 \
        finger_w     10 \
        W_list       {500 750 1000 1500 2000 2500 3000} \
        ID_list      {1.0e-3 1.25e-3 1.5e-3 1.75e-3 2.0e-3 2.1e-3 2.25e-3 2.5e-3} \
        enc_tie      0.02 \
        vstar_m2     0.15 \
        vstar_m3     0.20 \
        vstar_m4     0.15 \
        L_m4         0.5 \
        margin       0.05 \
        c_wire_out   0.1e-12 \
        pm_factor    2.0 \
        dc_accuracy  0.01 \
        reg_vstar    0.15 \
        i_reg        0.10e-3 \
        comp_vstar   0.4 \
        i_comp_amp   0.02e-3 \
        gain_target  60.0 \
        c_booster    0.2e-12 \
        vstar_booster 0.15 \
        c_filter     0.2e-12 \
        filter_gbw_factor 3.0 \
        i_disc       0.30e-3 \
        i_dac_ch     0.05e-3 \
        n_dac_ch     2 \
        i_dac_global 0.05e-3 \
        n_channels   6 \
        i_bias       0.10e-3 \
        i_margin     0.20e-3 \
        i_budget     4.0e-3 \
        qmax         11e-15 \
        qth          1e-15 \
        qmin_walk    1.2e-15 \
        walk_limit   5e-9 \
        w_booster_pair {40 0.5} \
        w_filter_pair  {10 0.5} \
        w_disc_pair    {10 0.5} \
        dac_bits     8 \
        trim_sigma   4.0 \
        dnl_limit    0.5 \
        stat_share   [expr {1/3.0}] \
        xcheck_tol   0.15 \
        rf_xcheck    50000.0 \
        qinj         1e-15]
    variable notes [dict create \
        vds "VDS of the input device and of the swept devices (V); the regulated cascode holds the input drain here" \
        noise_idw "current densities of the nfet noise runs (A/um)" \
        noise_idw_p "current densities of the pfet noise runs (A/um); L 0.5 pfet at VDS 0.3 V stays below 2 uA/um at ss" \
        cpar "input parasitics beyond the 1 pF contingency: ESD, feedback Cf, 52 fF calibration cap, compensation-source drain, routing" \
        finger_w "finger width of the input device (um), within the model bins" \
        enc_tie "ENC within this fraction of the minimum counts as a tie; the tie goes to less current, then less width" \
        vstar_m2 "V* = 2 ID/gm of the NMOS cascode (L 0.15)" \
        vstar_m3 "V* of the PMOS cascode of the low-voltage cascode load (L 0.15)" \
        vstar_m4 "V* of the PMOS current source of the load, L 0.5 (a larger V* would be quieter and the stack has room, but tb_device_gmid stops at |VGS| 1.25 V, where the L 0.5 pfet at ss reaches less than 2 uA/um)" \
        margin "saturation margin per device above V* (V)" \
        c_wire_out "wiring at the preamp output (estimate)" \
        pm_factor "non-dominant pole must sit this factor above the GBP (about 60 deg phase margin)" \
        dc_accuracy "allowed DC transimpedance error from finite open-loop gain" \
        reg_vstar "V* of the regulation amplifier devices" \
        i_reg "regulation (gain-boosting) amplifier current" \
        comp_vstar "V* of the leakage-compensation current source (long PMOS, strong inversion)" \
        i_comp_amp "slow baseline loop driving the compensation source" \
        gain_target "charge gain aimed at, mid of the 50-70 mV/fC window" \
        c_booster "booster output load: RC filter input + wiring (estimate)" \
        vstar_booster "V* of the booster input devices" \
        c_filter "RC filter buffer load: discriminator input + wiring (estimate)" \
        filter_gbw_factor "buffer GBW over the filter pole frequency" \
        i_disc "discriminator (comparator + SLVS pre-driver share) current" \
        i_dac_ch "current of one per-channel threshold DAC" \
        i_dac_global "global DAC current, shared by the channels of a chip" \
        n_channels "channels per chip sharing global blocks" \
        i_bias "bias and reference share per channel" \
        i_margin "current kept in reserve for corners" \
        w_booster_pair "booster input pair W L (um), for the offset estimate" \
        w_filter_pair "filter buffer input pair W L (um)" \
        w_disc_pair "discriminator input pair W L (um)" \
        stat_share "share of a statistical limit left to run-length statistics" \
        rf_xcheck "feedback resistor of the cross-check (thermal noise in the parallel term)"]
}

# a point of the device table or the ENC scan that could not be computed: kept, named with its error
proc ::hand::point_failed {what err} {
    variable failed
    lappend failed [list $what $err]
    puts stderr "hand: FAILED $what: $err"
}

# the densities (A/um) the sweep of a device covers: {lowest highest}
proc ::hand::sweep_reach {corner L type} {
    variable S
    set d [lmap p [dict get $S [list $corner $L $type]] {dict get $p idw}]
    return [list [tcl::mathfunc::min {*}$d] [tcl::mathfunc::max {*}$d]]
}

proc ::hand::tick {what} { variable t0; puts stderr [format "hand: %-28s %6.1f s" $what [expr {([clock milliseconds]-$t0)/1000.0}]] }
proc ::hand::a {k} { variable A; dict get $A $k }
proc ::hand::K {tempC} { expr {$tempC + 273.15} }
proc ::hand::fmt {v {d 3}} { format %.${d}g $v }
proc ::hand::pct {a b} { expr {100.0*($a-$b)/$b} }

# ---- small numerics --------------------------------------------------------------------------------

proc ::hand::freqs {} {
    set f {}
    for {set i 0} {$i <= 200} {incr i} { lappend f [expr {pow(10, 1.0 + $i*0.05)}] }
    return $f
}

# CR-RC^n pulse for unit charge (peak 1 at tp): leading-edge crossing of level x (0<x<1)
proc ::hand::rise_cross {tp x} {
    variable n
    set lo 0.0; set hi $tp
    for {set i 0} {$i < 100} {incr i} {
        set m [expr {0.5*($lo+$hi)}]
        if {[enc_model::shaper_time $n $tp $m] < $x} { set lo $m } else { set hi $m }
    }
    return [expr {0.5*($lo+$hi)}]
}

# output PSD pieces (one-sided, per unit transfer) for a channel: list of {f S_series S_flicker S_parallel}
proc ::hand::out_psd {tp Cin coef gm T W L ipar} {
    variable n; variable pi
    set r {}
    foreach f [freqs] {
        set w [expr {2*$pi*$f}]
        lassign [devices::sv $coef $gm $T $W $L $f] sw sf
        set g [enc_model::shaper_g $n $tp $w]
        lappend r [list $f [expr {$w*$w*$Cin*$Cin*$sw*$g}] [expr {$w*$w*$Cin*$Cin*$sf*$g}] [expr {$ipar*$g}]]
    }
    return $r
}

# Rice upward zero-crossing rate of a one-sided output PSD given as {f S} pairs (trapezoid in ln f)
proc ::hand::rice_of {pairs} {
    set n0 0.0; set n2 0.0; set prev {}
    foreach p $pairs {
        lassign $p f s
        set lf [expr {log($f)}]
        set y0 [expr {$f*$s}]; set y2 [expr {$f*$f*$f*$s}]
        if {$prev ne ""} {
            lassign $prev l0 a0 b0
            set n0 [expr {$n0 + 0.5*($y0+$a0)*($lf-$l0)}]
            set n2 [expr {$n2 + 0.5*($y2+$b0)*($lf-$l0)}]
        }
        set prev [list $lf $y0 $y2]
    }
    return [expr {sqrt($n2/$n0)}]
}

# integral of rho(tau)^2 over all tau for a one-sided PSD: (1/2) int S^2 df / (int S df)^2
proc ::hand::rho2 {pairs} {
    set a 0.0; set b 0.0; set prev {}
    foreach p $pairs {
        lassign $p f s
        set lf [expr {log($f)}]
        set y1 [expr {$f*$s}]; set y2 [expr {$f*$s*$s}]
        if {$prev ne ""} {
            lassign $prev l0 a0 b0
            set a [expr {$a + 0.5*($y1+$a0)*($lf-$l0)}]
            set b [expr {$b + 0.5*($y2+$b0)*($lf-$l0)}]
        }
        set prev [list $lf $y1 $y2]
    }
    return [expr {0.5*$b/($a*$a)}]
}

# ---- kit mismatch: sigma(delta Vth) of one device, from the kit's own expressions ------------------------

proc ::hand::kit_sigma_vth {type W L} {
    set comb [file join [runner::pdk_dir] libs.tech combined continuous]
    set fh [open [file join $comb models_global.spice]]; set g [read $fh]; close $fh
    set mm [dict create]
    foreach {- k v} [regexp -all -inline -line {^\+\s*(sw_mm_\w+)\s*=\s*([-+0-9.eE]+)} $g] { dict set mm $k $v }
    set fh [open [file join $comb models_fet.spice]]; set t [read $fh]; close $fh
    set start [string first ".subckt  sky130_fd_pr__${type}_01v8  " $t]
    if {$start < 0} { error "kit: subckt sky130_fd_pr__${type}_01v8 not found" }
    set end [string first ".ends" $t $start]
    set body [string range $t $start $end]
    set exprs [dict create]
    foreach line [split $body \n] {
        if {[string match {\**} [string trim $line]]} continue
        if {[regexp {(swx_vth|delvto)\s*=\s*\{([^\}]*)\}} $line -> k e]} { dict set exprs $k $e }
    }
    if {![dict exists $exprs delvto]} { error "kit: no delvto for $type" }
    set eval {{ag} {
        upvar exprs exprs mm mm W W L L
        set d [dict get $exprs delvto]
        if {[dict exists $exprs swx_vth]} { set d [string map [list swx_vth "([dict get $exprs swx_vth])"] $d] }
        set d [string map [list AGAUSS(0,1.0,1) $ag] $d]
        dict for {k v} $mm { regsub -all "\\m$k\\M" $d $v d }
        regsub -all {\msw_\w+} $d 0 d
        foreach {k v} [list mismatch_factor 1 MC_MM_SWITCH 1 mult 1 l $L w $W] { regsub -all "\\m$k\\M" $d $v d }
        return [expr $d]
    }}
    return [expr {[apply $eval 1.0] - [apply $eval 0.0]}]
}

# Zero-bias drain junction capacitance [F] of a device of total width W [um] in nf fingers, from the kit:
# area cj (parameters_fet_<corner>.spice, corner_factor 1), gate-edge sidewall cjswgs and field sidewall cjsws
# (models_fet.spice), with the ad/pd geometry the benches use (0.29 um diffusion, shared drains).
proc ::hand::kit_cdb {type corner W nf} {
    set comb [file join [runner::pdk_dir] libs.tech combined continuous]
    set sd [expr {$type eq "nfet" ? "nsd_pw" : "psd_nw"}]
    set pc [string range $corner 0 1]
    set fh [open [file join $comb parameters_fet_$pc.spice]]; set t [read $fh]; close $fh
    if {![regexp "sw_${sd}_cj\\s*=\\s*\\{(\[-+0-9.eE\]+)\\+corner_factor\\*(\[-+0-9.eE\]+)\\}" $t -> c0 c1]} {
        error "kit: sw_${sd}_cj not found for $pc"
    }
    set cj [expr {$c0 + $c1}]
    set fh [open [file join $comb models_global.spice]]; set g [read $fh]; close $fh
    if {![regexp "sw_func_${sd}_cj\\s*=\\s*\\{sw_${sd}_cj/(\[-+0-9.eE\]+)\\}" $g -> cref]} { error "kit: sw_func_${sd}_cj not found" }
    set fh [open [file join $comb models_fet.spice]]; set m [read $fh]; close $fh
    set start [string first ".subckt  sky130_fd_pr__${type}_01v8  " $m]
    set body [string range $m $start [string first ".ends" $m $start]]
    if {![regexp {cjswgs = \{([-+0-9.eE]+)\*} $body -> cswg] || ![regexp {cjsws = \{([-+0-9.eE]+)\*} $body -> csw]} {
        error "kit: cjswgs/cjsws not found for $type"
    }
    set f [expr {$cj/$cref}]
    set nst [expr {($nf+1)/2}]
    set ad [expr {$nst*$W/double($nf)*0.29}]          ;# um^2
    set gate_edge [expr {2.0*$nst*$W/double($nf)}]    ;# um of drain edge facing a gate
    set field [expr {2.0*$nst*0.29}]                  ;# um of drain edge facing field oxide
    # cj in F/m^2 -> F/um^2 (1e-12); sidewalls in F/m -> F/um (1e-6)
    return [expr {$cj*1e-12*$ad + $cswg*$f*1e-6*$gate_edge + $csw*$f*1e-6*$field}]
}

# Cross-check verdict: the total and each contribution (series white, 1/f, parallel) of a hand breakdown
# against the bench's, each within xcheck_tol. Returns dict {pass 0/1 worst_pct .. worst_what .. failing {..} pct {..}}
proc ::hand::xcheck {h bench} {
    set tol [expr {100.0*[a xcheck_tol]}]
    set fail {}; set worst 0.0; set ww ""; set pcts [dict create]
    foreach k {total white flicker parallel} {
        set hv [dict get $h [expr {$k eq "total" ? "device_total" : $k}]]
        set d [pct $hv [dict get $bench $k]]
        dict set pcts $k $d
        if {abs($d) > $tol} { lappend fail $k }
        if {abs($d) > abs($worst)} { set worst $d; set ww $k }
    }
    return [dict create pass [expr {[llength $fail] == 0}] worst_pct $worst worst_what $ww failing $fail pct $pcts]
}

# A chain whose detector-current response has two poles a (the preamp's closed-loop pair) and two poles b
# (booster, filter): impulse response of 1/((1+sa)^2 (1+sb)^2). With a = b = tp/3 it is CR-RC^3.
proc ::hand::shape_h {a b t} {
    if {abs($a-$b) < 1e-6*$a} { return [expr {$t**3/(6.0*$a**4)*exp(-$t/$a)}] }
    set al [expr {1.0/$a}]; set be [expr {1.0/$b}]; set d [expr {$be-$al}]
    return [expr {$al*$al*$be*$be*(exp(-$al*$t)*($t/$d**2 - 2.0/$d**3) + exp(-$be*$t)*($t/$d**2 + 2.0/$d**3))}]
}
proc ::hand::shape_peak {a b} {
    set tmax [expr {12.0*max($a,$b)}]
    set best 0.0; set tb 0.0
    for {set i 1} {$i <= 2000} {incr i} {
        set t [expr {$tmax*$i/2000.0}]
        set h [shape_h $a $b $t]
        if {$h > $best} { set best $h; set tb $t }
    }
    set lo [expr {$tb - $tmax/2000.0}]; set hi [expr {$tb + $tmax/2000.0}]
    for {set i 0} {$i < 60} {incr i} {
        set m1 [expr {$lo + ($hi-$lo)/3.0}]; set m2 [expr {$hi - ($hi-$lo)/3.0}]
        if {[shape_h $a $b $m1] < [shape_h $a $b $m2]} { set lo $m1 } else { set hi $m2 }
    }
    set t [expr {0.5*($lo+$hi)}]
    return [list $t [shape_h $a $b $t]]
}
# b such that the chain with preamp pair a peaks at tp (needs a < tp < 3a; a >= tp/3 otherwise equal poles)
proc ::hand::shape_b_for {a tp} {
    if {3*$a <= $tp} { return "" }
    set lo [expr {1e-4*$a}]; set hi $a
    for {set i 0} {$i < 80} {incr i} {
        set m [expr {0.5*($lo+$hi)}]
        if {[lindex [shape_peak $a $m] 0] < $tp} { set lo $m } else { set hi $m }
    }
    return [expr {0.5*($lo+$hi)}]
}
# leading-edge crossing of level x (fraction of the peak) for the (a,a,b,b) chain
proc ::hand::shape_cross {a b x} {
    lassign [shape_peak $a $b] tpk pk
    set lo 0.0; set hi $tpk
    for {set i 0} {$i < 80} {incr i} {
        set m [expr {0.5*($lo+$hi)}]
        if {[shape_h $a $b $m] < $x*$pk} { set lo $m } else { set hi $m }
    }
    return [expr {0.5*($lo+$hi)}]
}
# ENC [e-] of that chain for series PSD list vser (V^2/Hz on freqs fs) and white parallel ipar (A^2/Hz)
proc ::hand::shape_enc {a b Cin fs vser ipar} {
    variable pi; variable q
    set pk [lindex [shape_peak $a $b] 1]
    set var 0.0; set prev {}
    foreach f $fs sv $vser {
        set w [expr {2*$pi*$f}]
        set g2 [expr {1.0/((1+($w*$a)**2)**2 * (1+($w*$b)**2)**2)}]
        set y [expr {$f*($sv*$w*$w*$Cin*$Cin + $ipar)*$g2}]
        set lf [expr {log($f)}]
        if {$prev ne ""} { lassign $prev l0 y0; set var [expr {$var + 0.5*($y+$y0)*($lf-$l0)}] }
        set prev [list $lf $y]
    }
    return [expr {sqrt($var)/$pk/$q}]
}

# ---- main pieces --------------------------------------------------------------------------------------

proc ::hand::extract {} {
    variable S; variable NZ
    set corners [a corners]
    puts stderr "hand: device sweeps (tb_device_gmid) at [llength $corners] corners x [llength [a lengths]] lengths"
    set devices::sweep_vds [a vds]
    lassign [runner::run_parallel [devices::sweep_jobs $corners [a lengths]] gmid] rows errs
    if {[llength $errs]} { error "device sweep failed: [join $errs {; }]" }
    set S [devices::parse_sweep $rows]
    # noise at chosen densities: VGS from the sweep at that density
    set biases {}
    foreach c $corners {
        lassign $c corner temp vdd
        foreach L [a lengths] {
            foreach idw [a noise_idw] idwp [a noise_idw_p] {
                set vn [dict get [devices::at $S $corner $L nfet $idw] vgs]
                set vp [dict get [devices::at $S $corner $L pfet $idwp] vgs]
                set fn [dict get [devices::at $S $corner $L nfet $idw] ft]
                set fp [dict get [devices::at $S $corner $L pfet $idwp] ft]
                lappend biases [dict create corner $corner temp $temp vdd $vdd L $L vgsn $vn vgsp $vp vds [a vds] ft_nfet $fn ft_pfet $fp]
            }
        }
    }
    puts stderr "hand: single-device noise (tb_device_noise), [llength $biases] biases"
    lassign [runner::run_parallel [devices::noise_jobs $biases] noise] rows errs
    if {[llength $errs]} { error "device noise failed: [join $errs {; }]" }
    set NZ [devices::parse_noise $rows]
}

# ENC breakdown of a channel at one point. opts: -load 0/1 adds PMOS load and compensation-source noise.
# Returns dict: white flicker parallel comp load device_total total Cin gm cgg gamma ...
proc ::hand::enc_point {corner temp W L ID cdet tp ileak rf {load 1} {override {}}} {
    variable S; variable NZ; variable q; variable kB; variable n
    set T [K $temp]
    set d [devices::device $S $corner $L nfet $W $ID]
    set coef [devices::noise_at $NZ $corner $L nfet [dict get $d idw]]
    set cgg [dict get $d cgg]
    set gm [dict get $d gm]
    set cpar [a cpar]
    # for the demonstration that the cross-check can fail
    if {[dict exists $override cgg]} { set cgg [dict get $override cgg] }
    if {[dict exists $override gamma]} { dict set coef gamma [dict get $override gamma] }
    if {[dict exists $override noflicker]} { dict set coef AfWL 0.0 }
    set Cin [expr {$cdet + $cpar + $cgg}]
    set white [enc_model::enc_series_white $Cin $gm [dict get $coef gamma] $tp $n $T]
    set fs [freqs]; set fl {}
    foreach f $fs { lappend fl [lindex [devices::sv $coef $gm $T $W $L $f] 1] }
    set flick [enc_model::enc_from_psd $n $tp $Cin $fs $fl 0.0]
    set par [enc_model::enc_parallel $ileak $rf $T $tp $n]
    set white_psd [expr {4*$kB*$T*[dict get $coef gamma]/$gm}]
    set vser [lmap x $fl {expr {$x + $white_psd}}]
    set ipar [expr {2*$q*$ileak + ($rf ne "inf" && $rf > 0 ? 4*$kB*$T/$rf : 0.0)}]
    set dev [expr {sqrt($white**2 + $flick**2 + $par**2)}]
    set r [dict create W $W L $L ID $ID Cin $Cin cgg $cgg gm $gm gamma [dict get $coef gamma] \
               AfWL [dict get $coef AfWL] ef [dict get $coef ef] vgs [dict get $d vgs] gmid [dict get $d gmid] \
               ft [dict get $d ft] vstar [dict get $d vstar] idw [dict get $d idw] T $T \
               white $white flicker $flick parallel $par device_total $dev comp 0.0 load 0.0 total $dev \
               fs $fs vser $vser ipar $ipar]
    if {$load} {
        # PMOS current source of the load: its drain noise adds 4kT gamma4 gm4 at the input device's drain
        set L4 [a L_m4]
        set idw4 [devices::idw_for_vstar $S $corner $L4 pfet [a vstar_m4]]
        set d4 [devices::device $S $corner $L4 pfet [expr {$ID/$idw4}] $ID]
        set c4 [devices::noise_at $NZ $corner $L4 pfet $idw4]
        set gm4 [dict get $d4 gm]
        set W4 [dict get $d4 W]
        # M4 drain noise gm4^2 Sv4 referred to the input gate: (gm4/gm1)^2 Sv4 (white and 1/f)
        set vl {}
        foreach f $fs { lappend vl [expr {($gm4/$gm)**2 * [tcl::mathop::+ {*}[devices::sv $c4 $gm4 $T $W4 $L4 $f]]}] }
        set ld [enc_model::enc_from_psd $n $tp $Cin $fs $vl 0.0]
        # compensation source sinking/sourcing ileak: 4kT gamma gm with gm = 2 I / V*
        set gmc [expr {2.0*$ileak/[a comp_vstar]}]
        set cc [devices::noise_at $NZ $corner $L4 pfet [lindex [a noise_idw] 0]]
        set ic [expr {4*$kB*$T*[dict get $cc gamma]*$gmc}]
        set comp [enc_model::enc_from_psd $n $tp $Cin $fs 0.0 $ic]
        dict set r load $ld
        dict set r comp $comp
        dict set r vser [lmap a $vser b $vl {expr {$a+$b}}]
        dict set r ipar [expr {$ipar + $ic}]
        dict set r gm4 $gm4
        dict set r total [expr {sqrt($dev**2 + $ld**2 + $comp**2)}]
    }
    return $r
}

# Headroom of the regulated telescopic cascode: NMOS input M1, NMOS cascode M2 (regulated), PMOS cascode M3,
# PMOS source M4. Rf goes from the cascode output straight to the gate, so the output DC is VGS1.
proc ::hand::stack {corner vdd W L ID} {
    variable S
    set m [a margin]
    set d1 [devices::device $S $corner $L nfet $W $ID]
    set idw2 [devices::idw_for_vstar $S $corner 0.15 nfet [a vstar_m2]]
    set d2 [devices::device $S $corner 0.15 nfet [expr {$ID/$idw2}] $ID]
    set idw3 [devices::idw_for_vstar $S $corner 0.15 pfet [a vstar_m3]]
    set d3 [devices::device $S $corner 0.15 pfet [expr {$ID/$idw3}] $ID]
    set idw4 [devices::idw_for_vstar $S $corner [a L_m4] pfet [a vstar_m4]]
    set d4 [devices::device $S $corner [a L_m4] pfet [expr {$ID/$idw4}] $ID]
    set vds1 [a vds]
    set vout [dict get $d1 vgs]
    set low [expr {$vds1 + [dict get $d2 vstar] + $m}]
    set high [expr {$vdd - [dict get $d4 vstar] - [dict get $d3 vstar] - 2*$m}]
    return [dict create d1 $d1 d2 $d2 d3 $d3 d4 $d4 vds1 $vds1 vds1_min [expr {[dict get $d1 vstar]+$m}] \
                vout $vout low $low high $high up [expr {$high-$vout}] down [expr {$vout-$low}] vdd $vdd]
}

# ---- the run ------------------------------------------------------------------------------------------

proc ::hand::main {} {
    variable S; variable NZ; variable q; variable kB; variable pi; variable n; variable out; variable doc; variable img
    variable failed {}
    variable beyond {}
    file mkdir $out $img
    extract
    tick "device data extracted"
    set R [dict create]   ;# everything the report prints
    set corners [a corners]
    set c0 [lindex $corners 0]; lassign $c0 tt ttT ttV
    set c1 [lindex $corners 1]; lassign $c1 ss ssT ssV

    # -- device table ------------------------------------------------------------------------------
    set devrows {}
    foreach c $corners {
        lassign $c corner temp vdd
        foreach L [a lengths] {
            foreach type {nfet pfet} {
                foreach idw {0.1e-6 0.3e-6 1e-6 3e-6 10e-6} {
                    lassign [sweep_reach $corner $L $type] lo hi
                    if {$idw < $lo || $idw > $hi} { lappend beyond [list $corner $L $type $idw $hi]; continue }
                    if {[catch {devices::at $S $corner $L $type $idw} p]} { point_failed "device table $corner $type L=$L ID/W=$idw" $p; continue }
                    set nz [devices::noise_at $NZ $corner $L $type $idw]
                    lappend devrows [list $corner $temp $vdd $type $L $idw [dict get $p vgs] [dict get $p gmid] \
                        [dict get $p ft] [dict get $p vstar] [dict get $p gdsw] [dict get $p a0] [dict get $p cggw]]
                }
            }
        }
    }
    set fh [open [file join $out devices.tsv] w]
    puts $fh [join {corner temp vdd type L_um idw_A_per_um vgs_V gmid_1_per_V ft_Hz vstar_V gds_S_per_um gm_over_gds cgg_F_per_um} \t]
    foreach r $devrows { puts $fh [join $r \t] }
    close $fh
    set fh [open [file join $out noise.tsv] w]
    puts $fh [join {corner temp type L_um idw_A_per_um gm_S gamma AfWL_V2um2 ef Sw_V2_per_Hz fit_err} \t]
    foreach z $NZ {
        puts $fh [join [list [dict get $z corner] [dict get $z temp] [dict get $z type] [dict get $z L] [dict get $z idw] \
            [dict get $z gm] [dict get $z gamma] [dict get $z AfWL] [dict get $z ef] [dict get $z Sw] [dict get $z fit_err]] \t]
    }
    close $fh
    # peak gm/ID (weak inversion) per device and corner
    set peak [dict create]
    dict for {key pts} $S {
        set mx 0
        # from 1 nA/um up: below it junction leakage, not the channel, sets ID
        foreach p $pts { if {[dict get $p idw] >= 1e-9 && [dict get $p gmid] > $mx} { set mx [dict get $p gmid] } }
        dict set peak $key $mx
    }
    set fh [open [file join $out peak_gmid.tsv] w]
    puts $fh "corner\tL_um\ttype\tpeak_gmid"
    dict for {key v} $peak { puts $fh "[join $key \t]\t$v" }
    close $fh

    # -- current budget (everything but the input branch) ------------------------------------------
    set tpmin [lindex [a tp_code] 0]
    set tau_min [expr {$tpmin/$n}]
    set tau_nom [expr {[a tp_nom]/$n}]
    # gain budget: 4 equal poles tau on the detector current (preamp 2, booster 1, filter 1) = CR-RC^3
    # v(t) = Q Rf G t^3/(6 tau^4) exp(-t/tau): peak Q Rf G * pk / tau, pk = max_x x^3 e^-x / 6
    set pk [expr {27.0*exp(-3.0)/6.0}]
    set gainb {}
    foreach rf [a rf_list] {
        set chain1 [expr {$rf*$pk/$tau_nom*1e-15*1e3}]   ;# mV/fC with G = 1
        set pre [expr {$rf/(exp(1.0)*$tau_nom)*1e-15*1e3}] ;# preamp alone (2 poles): Rf/(e tau) per charge
        set G [expr {[a gain_target]/$chain1}]
        dict set gainb $rf [dict create chain1 $chain1 pre $pre G $G]
    }
    set Gmax 0
    dict for {rf g} $gainb { if {[dict get $g G] > $Gmax} { set Gmax [dict get $g G] } }
    set gmid_b [expr {2.0/[a vstar_booster]}]
    set i_boost [expr {2*$pi*($Gmax/(2*$pi*$tau_min))*[a c_booster]/$gmid_b}]
    set i_filt [expr {2*$pi*([a filter_gbw_factor]/(2*$pi*$tau_min))*[a c_filter]/$gmid_b}]
    set i_comp [expr {[a ileak] + [a i_comp_amp]}]
    set i_dacs [expr {[a n_dac_ch]*[a i_dac_ch] + [a i_dac_global]/[a n_channels]}]
    set others [list \
        [list "regulation amplifier of the cascode" [a i_reg] "stated"] \
        [list "leakage compensation: source (2 uA max) + slow loop" $i_comp "ileak + stated loop"] \
        [list "booster (gain [fmt $Gmax 3], pole at tp_min/3, [fmt [expr {[a c_booster]*1e12}] 2] pF)" $i_boost "computed: 2 pi GBW C / (gm/ID)"] \
        [list "RC filter buffer (GBW [fmt [a filter_gbw_factor] 2] x pole, [fmt [expr {[a c_filter]*1e12}] 2] pF)" $i_filt "computed"] \
        [list "discriminator" [a i_disc] "stated"] \
        [list "threshold DACs: [a n_dac_ch] per channel + global/[a n_channels]" $i_dacs "stated"] \
        [list "bias and references share" [a i_bias] "stated"] \
        [list "reserve for corners" [a i_margin] "stated"]]
    set i_others 0.0
    foreach o $others { set i_others [expr {$i_others + [lindex $o 1]}] }
    set i_in_max [expr {[a i_budget] - $i_others}]

    # -- ENC scan over W, ID, L (5 pF, 2 uA, 8 ns), both Rf, both corners ----------------------------
    set scan {}
    foreach c $corners {
        lassign $c corner temp vdd
        foreach L [a lengths] {
            foreach W [a W_list] {
                foreach ID [a ID_list] {
                    foreach rf [a rf_list] {
                        if {[catch {enc_point $corner $temp $W $L $ID [a cdet_spec] [a tp_nom] [a ileak] $rf} e]} {
                            point_failed "ENC scan $corner L=$L W=$W ID=$ID Rf=$rf" $e
                            continue
                        }
                        lappend scan [dict merge $e [dict create corner $corner rf $rf]]
                    }
                }
            }
        }
    }
    set fh [open [file join $out enc_scan.tsv] w]
    puts $fh [join {corner L_um W_um ID_A rf_ohm Cin_F gm_S gamma white flicker parallel load comp device_total total} \t]
    foreach e $scan {
        puts $fh [join [list [dict get $e corner] [dict get $e L] [dict get $e W] [dict get $e ID] [dict get $e rf] \
            [dict get $e Cin] [dict get $e gm] [dict get $e gamma] [dict get $e white] [dict get $e flicker] \
            [dict get $e parallel] [dict get $e load] [dict get $e comp] [dict get $e device_total] [dict get $e total]] \t]
    }
    close $fh
    # choice: worst Rf (largest ENC) at tt; ID within the budget; tie within enc_tie -> less current, less width
    set rfw [lindex [lsort -real [a rf_list]] 0]
    set cand {}
    foreach e $scan {
        if {[dict get $e corner] ne $tt || [dict get $e rf] != $rfw} continue
        if {[dict get $e ID] > $i_in_max + 1e-12} continue
        lappend cand $e
    }
    if {![llength $cand]} { error "no input device fits the current budget ([fmt [expr {$i_in_max*1e3}]] mA)" }
    set best [lindex [lsort -real -command {apply {{a b} {expr {[dict get $a total] < [dict get $b total] ? -1 : 1}}}} $cand] 0]
    set emin [dict get $best total]
    set ties {}
    foreach e $cand { if {[dict get $e total] <= $emin*(1+[a enc_tie])} { lappend ties $e } }
    set ties [lsort -command {apply {{a b} {
        if {[dict get $a ID] != [dict get $b ID]} { return [expr {[dict get $a ID] < [dict get $b ID] ? -1 : 1}] }
        if {[dict get $a W] != [dict get $b W]} { return [expr {[dict get $a W] < [dict get $b W] ? -1 : 1}] }
        return [expr {[dict get $a L] < [dict get $b L] ? -1 : 1}]
    }}} $ties]
    set ch [lindex $ties 0]
    set W [dict get $ch W]; set L [dict get $ch L]; set ID [dict get $ch ID]
    set NF [expr {int(ceil($W/double([a finger_w])))}]
    dict set R choice [dict create W $W L $L ID $ID nf $NF emin $emin best $best i_in_max $i_in_max ntie [llength $ties]]

    # same-current comparison with the 65 nm point (2000/0.2 at 2.1 mA is the paper's; nearest swept here)
    set cmp {}
    foreach e $scan {
        if {[dict get $e corner] eq $tt && [dict get $e rf] == $rfw && [dict get $e ID] == $ID} { lappend cmp $e }
    }

    tick "ENC scan and choice"
    # -- breakdown at the chosen point, both corners, both Rf; vs tp; vs Cdet --------------------------
    set bd [dict create]
    foreach c $corners {
        lassign $c corner temp vdd
        foreach rf [a rf_list] {
            dict set bd $corner $rf [enc_point $corner $temp $W $L $ID [a cdet_spec] [a tp_nom] [a ileak] $rf]
        }
    }
    set vstp {}
    foreach tp [a tp_list] {
        foreach rf [a rf_list] {
            lappend vstp [dict merge [enc_point $tt $ttT $W $L $ID [a cdet_spec] $tp [a ileak] $rf] [dict create tp $tp rf $rf]]
        }
    }
    set vscd {}
    foreach cd [a cdet_list] {
        foreach tp {5e-9 8e-9} {
            lappend vscd [dict merge [enc_point $tt $ttT $W $L $ID $cd $tp [a ileak] $rfw] [dict create cdet $cd tp $tp]]
        }
    }
    # ENC-optimal peaking time at the spec point (for the leakage trade)
    set topt ""; set eopt 1e99
    for {set tp 2e-9} {$tp <= 20e-9} {set tp [expr {$tp + 0.25e-9}]} {
        set e [dict get [enc_point $tt $ttT $W $L $ID [a cdet_spec] $tp [a ileak] $rfw] total]
        if {$e < $eopt} { set eopt $e; set topt $tp }
    }

    # -- headroom, GBP, open-loop gain ----------------------------------------------------------------
    set hs [dict create]
    foreach c $corners {
        lassign $c corner temp vdd
        dict set hs $corner [stack $corner $vdd $W $L $ID]
    }
    set gbp [dict create]
    foreach c $corners {
        lassign $c corner temp vdd
        set st [dict get $hs $corner]
        set d1 [dict get $st d1]; set d2 [dict get $st d2]; set d3 [dict get $st d3]; set d4 [dict get $st d4]
        set Cin [expr {[a cdet_spec] + [a cpar] + [dict get $d1 cgg]}]
        # output load: drains of M2 and M3, booster input pair gate, wiring
        lassign [a w_booster_pair] wb lb
        set pb [devices::device $S $corner 0.5 nfet $wb [expr {$i_boost/2}]]
        set nf2 [expr {int(ceil([dict get $d2 W]/double([a finger_w])))}]
        set nf3 [expr {int(ceil([dict get $d3 W]/double([a finger_w])))}]
        set cdb2 [kit_cdb nfet $corner [dict get $d2 W] $nf2]
        set cdb3 [kit_cdb pfet $corner [dict get $d3 W] $nf3]
        set cdb1 [kit_cdb nfet $corner $W $NF]
        set CL [expr {$cdb2 + $cdb3 + [dict get $pb cgg] + [a c_wire_out]}]
        set gbw_avail [expr {[dict get $d1 gm]/(2*$pi*$CL)}]
        # cascode node: drain of M1 + gate of M2; non-dominant pole gm2/(2 pi Cx)
        set Cx [expr {$cdb1 + [dict get $d2 cgg]}]
        set fnd [expr {[dict get $d2 gm]/(2*$pi*$Cx)}]
        set gbp_ok [expr {min($gbw_avail, $fnd/[a pm_factor])}]
        # open-loop gain: regulated cascode down, cascode up; regulation gain = intrinsic gain of its device
        set idw_r [devices::idw_for_vstar $S $corner 0.5 pfet [a reg_vstar]]
        set areg [dict get [devices::at $S $corner 0.5 pfet $idw_r] a0]
        set gdn [expr {[dict get $d1 gds]*[dict get $d2 gds]/([dict get $d2 gm]*(1+$areg))}]
        set gup [expr {[dict get $d4 gds]*[dict get $d3 gds]/[dict get $d3 gm]}]
        set rout [expr {1.0/($gdn+$gup)}]
        set a0 [expr {[dict get $d1 gm]*$rout}]
        set req {}
        foreach rf [a rf_list] {
            set a0l [expr {[dict get $d1 gm]*1.0/(1.0/$rout + 1.0/$rf)}]
            set tau0 [expr {sqrt($rf*$Cin/(2*$pi*$gbp_ok))}]
            set row [dict create a0_loaded $a0l tau0 $tau0 tpmin [expr {$n*$tau0}]]
            foreach tp {5e-9 7e-9 9e-9} {
                dict set row req,$tp [expr {$rf*$Cin/(2*$pi*($tp/$n)**2)}]
            }
            dict set req $rf $row
        }
        set tau_u [expr {sqrt(50000.0*([a cpar]+[dict get $d1 cgg])/(2*$pi*$gbp_ok))}]
        dict set gbp $corner [dict create cdb1 $cdb1 cdb2 $cdb2 cdb3 $cdb3 cgg_b [dict get $pb cgg] tau_unloaded $tau_u Cin $Cin CL $CL gbw_avail $gbw_avail Cx $Cx fnd $fnd gbp_ok $gbp_ok \
                                  areg $areg rout $rout a0 $a0 req $req a0_req [expr {(1-[a dc_accuracy])/[a dc_accuracy]}]]
    }

    # -- ENC with the GBP-limited preamp: poles (tau0, tau0, b, b) peaking at 8 ns ---------------------------
    set gshape [dict create]
    foreach c $corners {
        lassign $c corner temp vdd
        foreach rf [a rf_list] {
            set e [dict get $bd $corner $rf]
            set tau0 [dict get [dict get [dict get $gbp $corner] req] $rf tau0]
            set b [shape_b_for $tau0 [a tp_nom]]
            if {$b eq ""} { set aa [expr {[a tp_nom]/3.0}]; set b $aa } else { set aa $tau0 }
            set es [shape_enc $aa $b [dict get $e Cin] [dict get $e fs] [dict get $e vser] [dict get $e ipar]]
            set ei [shape_enc [expr {[a tp_nom]/3.0}] [expr {[a tp_nom]/3.0}] [dict get $e Cin] [dict get $e fs] [dict get $e vser] [dict get $e ipar]]
            set wk [expr {[shape_cross $aa $b [expr {[a qth]/[a qmin_walk]}]] - [shape_cross $aa $b [expr {[a qth]/[a qmax]}]]}]
            dict set gshape $corner $rf [dict create a $aa b $b enc $es ideal $ei walk $wk]
        }
    }

    # -- offset spread and trim (kit mismatch expressions) --------------------------------------------
    set off [dict create]
    foreach c $corners {
        lassign $c corner temp vdd
        set st [dict get $hs $corner]
        set d1 [dict get $st d1]; set d4 [dict get $st d4]
        set s1 [kit_sigma_vth nfet $W $L]
        set s4 [kit_sigma_vth pfet [dict get $d4 W] [a L_m4]]
        # preamp output DC = VGS1: Vth1 and the load current error I*dI/I/gm1 = gm4 sVth4/gm1
        set spre [expr {sqrt($s1**2 + ([dict get $d4 gm]*$s4/[dict get $d1 gm])**2)}]
        lassign [a w_booster_pair] wb lb; lassign [a w_filter_pair] wf lf; lassign [a w_disc_pair] wd ld
        set sb [expr {sqrt(2)*[kit_sigma_vth nfet $wb $lb]}]
        set sf [expr {sqrt(2)*[kit_sigma_vth nfet $wf $lf]}]
        set sd [expr {sqrt(2)*[kit_sigma_vth nfet $wd $ld]}]
        set G [dict get [dict get $gainb $rfw] G]
        set sdisc [expr {sqrt(($G*$spre)**2 + ($G*$sb)**2 + $sf**2 + $sd**2)}]
        set sq [expr {$sdisc*1e3/[a gain_target]}]   ;# fC
        set range [expr {2*[a trim_sigma]*$sq}]
        set lsb [expr {$range/(2**[a dac_bits]-1)}]
        set resid [expr {$lsb/sqrt(12.0)}]
        set resid_dnl [expr {(1+[a dnl_limit])*$lsb/sqrt(12.0)}]
        dict set off $corner [dict create s1 $s1 s4 $s4 spre $spre sb $sb sf $sf sd $sd G $G sdisc $sdisc sq $sq \
                                  range $range lsb $lsb resid $resid resid_dnl $resid_dnl pkpk [expr {6*$sdisc}]]
    }

    # -- time walk, Rice, transient-noise statistics ---------------------------------------------------
    set tpn [a tp_nom]
    set t_lo [rise_cross $tpn [expr {[a qth]/[a qmin_walk]}]]
    set t_hi [rise_cross $tpn [expr {[a qth]/[a qmax]}]]
    set walk [expr {$t_lo - $t_hi}]
    set walk_rng {}
    foreach tp [a tp_code] {
        lappend walk_rng [expr {[rise_cross $tp [expr {[a qth]/[a qmin_walk]}]] - [rise_cross $tp [expr {[a qth]/[a qmax]}]]}]
    }
    # output PSD mix at the spec point and unloaded (Cdet 0, no leakage)
    set e8 [dict get $bd $tt $rfw]
    set d1 [devices::device $S $tt $L nfet $W $ID]
    set coef [devices::noise_at $NZ $tt $L nfet [dict get $d1 idw]]
    set ipar [expr {2*$q*[a ileak] + 4*$kB*[K $ttT]/$rfw}]
    set rice [dict create]
    foreach {case cdet ip} [list spec [a cdet_spec] $ipar unloaded 0.0 [expr {4*$kB*[K $ttT]/$rfw}]] {
        set Cin [expr {$cdet + [a cpar] + [dict get $d1 cgg]}]
        set ps [out_psd $tpn $Cin $coef [dict get $d1 gm] [K $ttT] $W $L $ip]
        set tot {}; set ser {}
        foreach p $ps { lassign $p f a b c; lappend tot [list $f [expr {$a+$b+$c}]]; lappend ser [list $f $a] }
        set f0 [rice_of $tot]
        set f0s [rice_of $ser]
        set tp_pred [enc_model::rice_peaking $n $f0 series]
        set r2 [rho2 $tot]
        dict set rice $case [dict create f0 $f0 f0_series $f0s f0_closed [enc_model::rice_rate $n $tpn series] \
                                 tp_pred $tp_pred bias [pct $tp_pred $tpn] rho2 $r2]
    }
    set eps_tr [expr {0.10*[a stat_share]}]
    set T_tr [expr {[dict get $rice spec rho2]/(2*$eps_tr**2)}]
    set eps_rice [expr {0.15*[a stat_share]}]
    set N_rice [expr {1.0/$eps_rice**2}]
    set T_rice [expr {$N_rice/[dict get $rice unloaded f0]}]

    tick "analysis"
    # -- cross-check bench: chosen device at tt and ss ---------------------------------------------------
    puts stderr "hand: cross-check (tb_enc_crosscheck) W=$W L=$L nf=$NF ID=[fmt [expr {$ID*1e3}]] mA"
    set net [runner::netlist [dict get [runner::bench_info enc_crosscheck] schematic] [file join $runner::build netlist enc_crosscheck]]
    set jobs {}
    set s 300
    foreach c $corners {
        lassign $c corner temp vdd
        set vg [dict get [devices::device $S $corner $L nfet $W $ID] vgs]
        lappend jobs [runner::prepare enc_crosscheck corner $corner temp $temp vdd $vdd seed [incr s] netlist $net \
            params [list wdev $W nfing $NF ldev $L idt $ID vgs $vg vds [a vds] cdet [a cdet_spec] cpar [a cpar] \
                        ileak [a ileak] rf [a rf_xcheck] tp [a tp_nom] qinj [a qinj]]]
    }
    lassign [runner::run_parallel $jobs xcheck] rows errs
    if {[llength $errs]} { error "cross-check bench failed: [join $errs {; }]" }
    set xc [dict create]
    foreach r $rows {
        lassign $r bench view corner temp vdd run seed qn v u
        dict set xc $corner $qn $v
        dict set xc $corner temp $temp
    }
    set xrows {}
    foreach c $corners {
        lassign $c corner temp vdd
        set b [dict get $xc $corner]
        set vpk [expr {max(abs([dict get $b xc_vpk_max]), abs([dict get $b xc_vpk_min]))}]
        set per_e [expr {$vpk/([a qinj]/$q)}]
        set sim [expr {[dict get $b xc_vrms]/$per_e}]
        set h [enc_point $corner $temp $W $L $ID [a cdet_spec] [a tp_nom] [a ileak] [a rf_xcheck] 0]
        set hand_enc [dict get $h total]
        set mut [dict create]
        foreach {k ov} {no_cgg {cgg 0.0} gamma_2_3 {gamma 0.6666667} no_flicker {noflicker 1}} {
            dict set mut $k [enc_point $corner $temp $W $L $ID [a cdet_spec] [a tp_nom] [a ileak] [a rf_xcheck] 0 $ov]
        }
        set comp [dict create \
            white [list [dict get $h white] [expr {[dict get $b xc_vrms_id]/$per_e}]] \
            flicker [list [dict get $h flicker] [expr {[dict get $b xc_vrms_1overf]/$per_e}]] \
            parallel [list [dict get $h parallel] [expr {[dict get $b xc_vrms_par]/$per_e}]]]
        set bcomp [dict create total $sim white [lindex [dict get $comp white] 1] flicker [lindex [dict get $comp flicker] 1] \
                       parallel [lindex [dict get $comp parallel] 1]]
        set checks [xcheck $h $bcomp]
        set mchecks [dict create]
        dict for {k mh} $mut { dict set mchecks $k [xcheck $mh $bcomp] }
        dict set xc $corner result [dict create sim $sim hand $hand_enc diff [pct $hand_enc $sim] per_e $per_e checks $checks mchecks $mchecks \
            vrms [dict get $b xc_vrms] vrms_ng [dict get $b xc_vrms_ngtotal] comp $comp mut $mut h $h \
            gm_bench [dict get $b xc_gm] cgg_bench [dict get $b xc_cgg] id_bench [dict get $b xc_id] vgs_bench [dict get $b xc_vgs]]
        lappend xrows [list $corner $temp $W $L $NF $ID [a cdet_spec] [a cpar] [a ileak] [a rf_xcheck] [a tp_nom] \
            [dict get $h Cin] [dict get $h cgg] [dict get $b xc_cgg] [dict get $h gm] [dict get $b xc_gm] [dict get $h gamma] \
            [dict get $h AfWL] [dict get $h ef] [dict get $b xc_vrms] $per_e $sim $hand_enc [pct $hand_enc $sim] \
            [dict get $mut no_cgg total] [dict get $mut gamma_2_3 total] [dict get $mut no_flicker total] \
            [lindex [dict get $comp white] 1] [lindex [dict get $comp flicker] 1] [lindex [dict get $comp parallel] 1] \
            [dict get $h white] [dict get $h flicker] [dict get $h parallel] [K $temp] [dict get $b xc_vrms_ngtotal]]
    }
    set fh [open [file join $out crosscheck.tsv] w]
    puts $fh [join {corner temp W_um L_um nf ID_A cdet_F cpar_F ileak_A rf_ohm tp_s Cin_hand_F cgg_hand_F cgg_bench_F gm_hand_S gm_bench_S gamma AfWL_V2um2 ef vrms_bench_V peak_per_e_V enc_bench enc_hand diff_pct enc_hand_no_cgg enc_hand_gamma_2_3 enc_hand_no_flicker bench_white bench_flicker bench_parallel hand_white hand_flicker hand_parallel T_K vrms_ngtotal_V} \t]
    foreach r $xrows { puts $fh [join $r \t] }
    close $fh

    tick "cross-check"
    # -- limits -------------------------------------------------------------------------------------------
    # the customer brief as kept in tests/fixtures (a test holds it equal to ../shared/spec/requirements.tsv)
    set brief [runner::read_tsv [file join $::hand::root tests fixtures requirements.tsv]]
    set ebt [dict get $bd $tt $rfw]; set ebs [dict get $bd $ss $rfw]
    set encw [expr {max([dict get $ebt total], [dict get $ebs total])}]
    set o_t [dict get $off $tt]; set o_s [dict get $off $ss]
    set worst_sq [expr {max([dict get $o_t sq], [dict get $o_s sq])}]
    set worst_res [expr {max([dict get $o_t resid_dnl], [dict get $o_s resid_dnl])}]
    set g_t [dict get $gbp $tt]; set g_s [dict get $gbp $ss]
    set tpmin50 [dict get [dict get [dict get $g_s req] 50000.0] tpmin]
    set tpmin25 [dict get [dict get [dict get $g_s req] 25000.0] tpmin]
    set isum [expr {$ID + $i_others}]
    set why [dict create]
    dict set why trim_residual_rms [list confirm "" 0.05 [format "untrimmed sigma %.3g fC (worst corner, kit Pelgrom + chain gain); +-%g sigma over %d bits gives LSB %.3g fC, residual <= (1+DNL) LSB/sqrt(12) = %.3g fC < 0.05" $worst_sq [a trim_sigma] [a dac_bits] [expr {2*[a trim_sigma]*$worst_sq/(2**[a dac_bits]-1)}] $worst_res]]
    dict set why trim_range_sigma [list confirm 4 "" [format "+-4 sigma of %.3g fC (tt) / %.3g fC (ss) is %.3g / %.3g fC of DAC range, %.3g / %.3g mV at the discriminator: reachable with one 8-bit DAC" [dict get $o_t sq] [dict get $o_s sq] [dict get $o_t range] [dict get $o_s range] [expr {[dict get $o_t range]*[a gain_target]}] [expr {[dict get $o_s range]*[a gain_target]}]]]
    dict set why dac_dnl [list confirm "" 0.5 [format "DNL < 0.5 LSB keeps the DAC monotonic (binary search converges) and the residual within %.3g fC, below the 0.05 fC limit" $worst_res]]
    dict set why gain [list confirm 50 70 [format "CR-RC^3 peak with 4 equal poles: %.3g mV/fC per unit booster gain at 50 kOhm, %.3g at 25 kOhm (8 ns); %g mV/fC needs booster gain %.3g / %.3g, within one stage" [dict get $gainb 50000.0 chain1] [dict get $gainb 25000.0 chain1] [a gain_target] [dict get $gainb 50000.0 G] [dict get $gainb 25000.0 G]]]
    set tpu50 [expr {3*sqrt(50000.0*([a cpar]+[dict get [dict get [dict get $hs $ss] d1] cgg])/(2*$pi*[dict get $g_s gbp_ok]))}]
    set tpu25 [expr {3*sqrt(25000.0*([a cpar]+[dict get [dict get [dict get $hs $ss] d1] cgg])/(2*$pi*[dict get $g_s gbp_ok]))}]
    dict set why peaking_error [list confirm "" 10 [format "a CR-RC^3-like chain needs the preamp pair tau0 = sqrt(Rf Cin/(2 pi GBP)) <= tp/3: shortest tp (ss, usable GBP %.2f GHz) is %.3g / %.3g ns at 5 pF and %.3g / %.3g ns unloaded (50 / 25 kOhm); shorter codes are reached only with faster booster/filter poles (shape no longer CR-RC^3). The code table must be defined per Rf and load; the 10 %% tolerance stays" [expr {[dict get $g_s gbp_ok]/1e9}] [expr {$tpmin50*1e9}] [expr {$tpmin25*1e9}] [expr {$tpu50*1e9}] [expr {$tpu25*1e9}]]]
    set wkw 0.0
    foreach c $corners { dict for {rf x} [dict get $gshape [lindex $c 0]] { if {[dict get $x walk] > $wkw} { set wkw [dict get $x walk] } } }
    dict set why time_walk [list confirm "" 5 [format "CR-RC^3 pulse at 8 ns, 1 fC threshold: walk %.3g ns for %.3g..%.3g fC (%.3g ns at 5 ns, %.3g ns at 9 ns peaking); %.3g ns worst with the GBP-limited preamp pair at 5 pF; %.3g ns left for comparator overdrive delay" [expr {$walk*1e9}] [expr {[a qmin_walk]*1e15}] [expr {[a qmax]*1e15}] [expr {[lindex $walk_rng 0]*1e9}] [expr {[lindex $walk_rng 1]*1e9}] [expr {$wkw*1e9}] [expr {([a walk_limit]-max($walk,$wkw))*1e9}]]]
    set gsw 0.0
    foreach c $corners { dict for {rf x} [dict get $gshape [lindex $c 0]] { if {[dict get $x enc] > $gsw} { set gsw [dict get $x enc] } } }
    dict set why enc [list confirm "" 1000 [format "hand ENC at 5 pF, 2 uA, 8 ns, Rf %g kOhm, with load and compensation noise: %.0f e- (tt), %.0f e- (ss) for ideal CR-RC^3; %.0f e- worst with the GBP-limited preamp pole pair (section 2); all < 1000" [expr {$rfw/1e3}] [dict get $ebt total] [dict get $ebs total] $gsw]]
    dict set why trnoise_agreement [list confirm "" 10 [format "record length for %.2g %% statistical error of the rms: %.3g us (int rho^2 = %.3g ns), so 10 %% leaves the rest for the source sizing" [expr {$eps_tr*100}] [expr {$T_tr*1e6}] [expr {[dict get $rice spec rho2]*1e9}]]]
    dict set why rice_peaking_error [list confirm "" 15 [format "inverting the Rice rate as if the noise were series white only would be %+.2g %% off unloaded and %+.2g %% at 5 pF/2 uA (1/f and parallel noise lower the rate), so the prediction must use the channel's .noise spectrum mix; with it, %d crossings (%.3g us unloaded) hold counting error to %.2g %%, inside 15 %%" [dict get $rice unloaded bias] [dict get $rice spec bias] [expr {int(ceil($N_rice))}] [expr {$T_rice*1e6}] [expr {$eps_rice*100}]]]
    dict set why supply_current [list confirm "" 4 [format "input branch %.3g mA + rest %.3g mA (incl. %.2g mA reserve) = %.3g mA <= 4 mA" [expr {$ID*1e3}] [expr {$i_others*1e3}] [expr {[a i_margin]*1e3}] [expr {$isum*1e3}]]]
    dict set why feedback_values [list confirm 25 50 [format "both values work: parallel ENC %.0f e- (50 kOhm) / %.0f e- (25 kOhm) at 2 uA, 8 ns; leakage drop I*Rf %.0f / %.0f mV is removed by the compensation loop" [dict get $bd $tt 50000.0 parallel] [dict get $bd $tt 25000.0 parallel] [expr {[a ileak]*50e3*1e3}] [expr {[a ileak]*25e3*1e3}]]]
    dict set why drc_errors [list confirm "" 0 "layout sign-off figure: the hand analysis has nothing that bears on it"]
    dict set why lvs_match [list confirm 1 1 "layout sign-off figure: the hand analysis has nothing that bears on it"]
    set lim {}
    foreach b $brief {
        set id [dict get $b id]
        if {![dict exists $why $id]} { error "brief row $id has no decision in hand.tcl" }
        lassign [dict get $why $id] dec mn mx reason
        lappend lim [list $id $dec $mn $mx $reason [dict get $b min] [dict get $b max] [dict get $b unit]]
    }
    set fh [open [file join $out limits.tsv] w]
    puts $fh [join {id decision proposed_limit_min proposed_limit_max reason} \t]
    foreach l $lim { puts $fh [join [lrange $l 0 4] \t] }
    close $fh

    # -- chosen point, machine readable -------------------------------------------------------------------
    set fh [open [file join $out chosen.tsv] w]
    puts $fh "key\tvalue"
    foreach {k v} [list W_um $W L_um $L nf $NF ID_A $ID vds_V [a vds] enc_tt_e [dict get $ebt total] enc_ss_e [dict get $ebs total] \
                       rf_ohm $rfw tp_s [a tp_nom] cdet_F [a cdet_spec] ileak_A [a ileak] i_total_A $isum \
                       gmid_tt [dict get $ebt gmid] ft_tt_Hz [dict get $ebt ft] gm_tt_S [dict get $ebt gm] cgg_tt_F [dict get $ebt cgg] \
                       enc_gbp_limited_worst_e $gsw] {
        puts $fh "$k\t$v"
    }
    close $fh

    # -- plots -----------------------------------------------------------------------------------------------
    set series {}
    foreach {key lab} {white "series white" flicker "series 1/f" parallel "parallel (2qI + 4kT/Rf)" load "PMOS load" comp "compensation source" total "total"} {
        set pts {}
        foreach e $vstp { if {[dict get $e rf] == 50000.0} { lappend pts [expr {[dict get $e tp]*1e9}] [dict get $e $key] } }
        lappend series [list "$lab, 50 kOhm" $pts [expr {$key eq "total" ? "linespoints lw 3 pt 7" : "linespoints lw 2"}]]
    }
    set pts {}
    foreach e $vstp { if {[dict get $e rf] == 25000.0} { lappend pts [expr {[dict get $e tp]*1e9}] [dict get $e total] } }
    lappend series [list "total, 25 kOhm" $pts "linespoints lw 3 dt 2 pt 5"]
    plot::xy [file join $img hand_enc_tp.png] -title [format "ENC vs peaking time, CR-RC^3, W=%g L=%g ID=%.3g mA, Cdet=5 pF, 2 uA, tt 27 C" $W $L [expr {$ID*1e3}]] \
        -xlabel "peaking time (ns)" -ylabel "ENC (e- rms)" -series $series -key "below" -size {640 520} -yrange {0 *}
    foreach {qty fname ylab logy} {gmid hand_gmid.png "gm/ID (1/V)" 0 ft hand_ft.png "fT = gm/(2 pi Cgg,total) (GHz)" 1} {
        set series {}
        foreach c $corners {
            lassign $c corner temp vdd
            foreach L2 [a lengths] {
                foreach type {nfet pfet} {
                    set pts {}
                    foreach p [dict get $S [list $corner $L2 $type]] {
                        set x [expr {[dict get $p idw]*1e6}]
                        if {$x < 1e-3 || $x > 100} continue
                        lappend pts $x [expr {$qty eq "ft" ? [dict get $p ft]/1e9 : [dict get $p gmid]}]
                    }
                    set dt [expr {$L2 == 0.15 ? 1 : 2}]
                    lappend series [list "$type L=$L2 $corner $temp C" $pts "lines lw 2 dt $dt"]
                }
            }
        }
        set pch [devices::at $S $tt $L nfet [expr {$ID/$W}]]
        set my [expr {$qty eq "ft" ? [dict get $pch ft]/1e9 : [dict get $pch gmid]}]
        plot::xy [file join $img $fname] -title "$ylab vs ID/W, VDS [a vds] V" -xlabel "ID/W (uA/um)" -ylabel $ylab \
            -logx 1 -logy $logy -series $series -marks [list [list [expr {$ID/$W*1e6}] $my "chosen input device (tt)"]] \
            -key [expr {$qty eq "ft" ? "bottom right" : "top right"}] -size {640 440}
    }
    set series {}
    foreach IDp [a ID_list] {
        set pts {}
        foreach e $scan {
            if {[dict get $e corner] eq $tt && [dict get $e rf] == $rfw && [dict get $e ID] == $IDp && [dict get $e L] == $L} {
                lappend pts [dict get $e W] [dict get $e total]
            }
        }
        lappend series [list [format "ID %.3g mA" [expr {$IDp*1e3}]] $pts "linespoints lw 2"]
    }
    plot::xy [file join $img hand_enc_width.png] -title [format "channel ENC vs input width, L=%g, 5 pF, 2 uA, 8 ns, %g kOhm, tt" $L [expr {$rfw/1e3}]] \
        -xlabel "input device width (um)" -ylabel "ENC (e- rms)" -series $series -marks [list [list $W [dict get $ebt total] "chosen"]] \
        -key "top right" -size {640 420}

    tick "plots"
    # -- report --------------------------------------------------------------------------------------------
    set el [expr {([clock milliseconds]-$::hand::t0)/1000.0}]
    dict set R gshape $gshape
    set md [report $R $devrows $peak $others $i_others $i_in_max $gainb $i_boost $i_filt $scan $cmp $bd $vstp $vscd \
                $topt $eopt $hs $gbp $off $walk $walk_rng $rice $T_tr $eps_tr $N_rice $T_rice $eps_rice $xc $lim $isum $el]
    set fh [open [file join $doc hand_analysis.md] w]; puts -nonewline $fh $md; close $fh
    variable failed
    set fh [open [file join $out failed_points.tsv] w]
    puts $fh "point\terror"
    foreach f $failed { puts $fh [join [lmap x $f {string map {\t " " \n " "} $x}] \t] }
    close $fh
    puts stderr [format "hand: done in %.1f s -> doc/hand_analysis.md, doc/img/hand_*.png, build/hand/*.tsv" $el]
    foreach c $corners {
        set corner [lindex $c 0]
        set x [dict get $xc $corner result]
        puts [format "cross-check %s: hand %.1f e-, .noise %.1f e-, difference %+.1f %%" $corner [dict get $x hand] [dict get $x sim] [dict get $x diff]]
    }
    if {[llength $failed]} {
        return -code error -errorcode HAND_FAILED "[llength $failed] point(s) failed (build/hand/failed_points.tsv, doc/hand_analysis.md): [join [lindex $failed 0] {: }][expr {[llength $failed] > 1 ? " ..." : ""}]"
    }
    return $R
}

# ---- report writer -------------------------------------------------------------------------------------

proc ::hand::table {head rows} {
    set s "| [join $head { | }] |\n|[string repeat ---| [llength $head]]\n"
    foreach r $rows { append s "| [join $r { | }] |\n" }
    return $s
}

proc ::hand::report {R devrows peak others i_others i_in_max gainb i_boost i_filt scan cmp bd vstp vscd topt eopt hs gbp off walk walk_rng rice T_tr eps_tr N_rice T_rice eps_rice xc lim isum el} {
    variable A; variable notes; variable n
    set ch [dict get $R choice]
    set W [dict get $ch W]; set L [dict get $ch L]; set ID [dict get $ch ID]; set NF [dict get $ch nf]
    lassign [lindex [a corners] 0] tt ttT ttV
    lassign [lindex [a corners] 1] ss ssT ssV
    set rfw [lindex [lsort -real [a rf_list]] 0]
    set m "# Beam-Trim hand analysis (milestone 1)\n\n"
    append m "Generated by `tclsh analysis/hand.tcl` ([clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC, run time [format %.1f $el] s). "
    append m "Every number below was computed by that script or measured by ngspice in the same run; design inputs "
    append m "(choices and estimates) are listed in the last section. Shaping is CR-RC^$n (enc_model.tcl, one-sided PSDs, "
    append m "peak-normalised). Machine-readable figures: build/hand/*.tsv.\n\n"

    append m "## Summary\n\n"
    set ebt [dict get $bd $tt $rfw]; set ebs [dict get $bd $ss $rfw]
    append m [format "* Input device: nfet_01v8 W = %g um, L = %g um, nf = %d (%g um fingers), ID = %.3g mA (%.3g uA/um), VDS = %g V.\n" $W $L $NF [expr {$W/double($NF)}] [expr {$ID*1e3}] [expr {$ID/$W*1e6}] [a vds]]
    append m [format "* Hand ENC at 8 ns, 5 pF, 2 uA, Rf = %g kOhm (worst of 50/25 kOhm), with PMOS-load and compensation-source noise: **%.0f e- (tt %g C)**, %.0f e- (ss %g C); brief limit 1000 e-.\n" [expr {$rfw/1e3}] [dict get $ebt total] $ttT [dict get $ebs total] $ssT]
    foreach c [a corners] {
        set corner [lindex $c 0]
        set x [dict get $xc $corner result]
        append m [format "* Cross-check (%s): hand %.1f e- vs ngspice .noise through an ideal CR-RC^3 %.1f e-: %+.1f %%, worst contribution %s %+.1f %% (limit +-%g %%): %s.\n" $corner [dict get $x hand] [dict get $x sim] [dict get $x diff] [dict get $x checks worst_what] [dict get $x checks worst_pct] [expr {[a xcheck_tol]*100}] [expr {[dict get $x checks pass] ? "passes" : "FAILS"}]]
    }
    set revs {}
    foreach l $lim { if {[lindex $l 1] eq "revise"} { lappend revs [lindex $l 0] } }
    append m "* Limits: [llength $lim] brief rows, [expr {[llength $lim]-[llength $revs]}] confirmed, [llength $revs] revised[expr {[llength $revs] ? " ([join $revs {, }])" : ""}].\n"
    append m [format "* Supply current: %.3g mA of 4 mA (input branch %.3g mA).\n" [expr {$isum*1e3}] [expr {$ID*1e3}]]
    set failed $::hand::failed
    append m "* Points that could not be computed: [expr {[llength $failed] ? "**[llength $failed]**, each below (the run exits 1)" : "none"}].\n"
    foreach f $failed { append m "  - [lindex $f 0]: [lindex $f 1]\n" }
    append m "\n"

    # devices
    append m "## 1. Device data from ngspice (sky130A combined models)\n\n"
    append m "tb_device_gmid: |VGS| sweep, W = $devices::sweep_w um in $devices::sweep_nf fingers, |VDS| = [a vds] V; fT uses cgg+cgso+cgdo. "
    append m "Rows are interpolated (log ID/W) from the sweep. V* = 2 ID/gm.\n\n"
    set rows {}
    foreach r $devrows {
        lassign $r corner temp vdd type Ld idw vgs gmid ft vstar gdsw a0 cggw
        lappend rows [list "$corner $temp C $vdd V" $type $Ld [fmt [expr {$idw*1e6}] 2] [format %.3f $vgs] [format %.1f $gmid] \
                          [format %.2f [expr {$ft/1e9}]] [format %.3f $vstar] [fmt [expr {$gdsw*1e6}] 3] [format %.1f $a0] [fmt [expr {$cggw*1e15}] 3]]
    }
    append m [table {corner type "L (um)" "ID/W (uA/um)" "VGS (V)" "gm/ID (1/V)" "fT (GHz)" "V* (V)" "gds/W (uS/um)" "gm/gds" "Cgg/W (fF/um)"} $rows]
    if {[llength $::hand::beyond]} {
        append m "\nBeyond the sweep (not in the table):"
        foreach b $::hand::beyond {
            lassign $b corner Ld type idw hi
            append m " $type L=$Ld at $corner: [fmt [expr {$idw*1e6}] 2] uA/um (the sweep reaches [fmt [expr {$hi*1e6}] 3] uA/um);"
        }
        append m "\n"
    }
    append m "\nPeak gm/ID over the sweep from 1 nA/um up (weak inversion):"
    # sorted so the report does not change with the order the parallel runs finished
    foreach k [lsort [dict keys $peak]] { append m " [lindex $k 2] L=[lindex $k 1] [lindex $k 0]: [format %.1f [dict get $peak $k]];" }
    append m "\n\nSingle-device noise (tb_device_noise, same geometry, |VDS| = [a vds] V): fit Sv(f) = Sw + Kf/f^ef over 1 kHz..1 GHz; "
    append m "gamma = Sw gm/4kT; Af*W*L = flicker Sv*f at 1 kHz times gate area.\n\n"
    set rows {}
    foreach z $::hand::NZ {
        lappend rows [list "[dict get $z corner] [dict get $z temp] C" [dict get $z type] [dict get $z L] [fmt [expr {[dict get $z idw]*1e6}] 3] \
            [format %.2f [dict get $z gamma]] [fmt [dict get $z AfWL] 3] [format %.2f [dict get $z ef]] [format %.1f [expr {100*[dict get $z fit_err]}]]]
    }
    append m [table {corner type "L (um)" "ID/W (uA/um)" gamma "Af*W*L (V^2 um^2)" ef "fit error (%)"} $rows]
    append m "\n!\[gm/ID\](img/hand_gmid.png)\n\n!\[fT\](img/hand_ft.png)\n\n"

    # ENC
    append m "## 2. ENC, CR-RC^3\n\n"
    append m [format "Cin = Cdet + Cpar (%.2g pF, stated) + Cgg,total of the input device. Series white 4kT gamma/gm; 1/f from the fitted Kf/f^ef (integrated through the shaper with enc_from_psd); parallel 2qI + 4kT/Rf; the PMOS current source M4 of the load adds its drain noise gm4^2 Sv4 (white and 1/f, referred to the input as (gm4/gm1)^2 Sv4); the leakage-compensation source adds 4kT gamma gm_c, gm_c = 2 I/V* (V* = %g V).\n\n" [expr {[a cpar]*1e12}] [a comp_vstar]]
    append m "### Breakdown at the chosen point (8 ns, Cdet 5 pF incl. 1 pF contingency, 2 uA)\n\n"
    set rows {}
    foreach c [a corners] {
        lassign $c corner temp vdd
        foreach rf [a rf_list] {
            set e [dict get $bd $corner $rf]
            lappend rows [list "$corner $temp C" [expr {$rf/1e3}] [format %.2f [expr {[dict get $e Cin]*1e12}]] [format %.1f [expr {[dict get $e gm]*1e3}]] \
                [format %.2f [dict get $e gamma]] [format %.0f [dict get $e white]] [format %.0f [dict get $e flicker]] [format %.0f [dict get $e parallel]] \
                [format %.0f [dict get $e load]] [format %.0f [dict get $e comp]] [format %.0f [dict get $e device_total]] "**[format %.0f [dict get $e total]]**" \
                [format %.0f [expr {sqrt([dict get $e white]**2 + [dict get $e flicker]**2 + [dict get $e load]**2)}]] \
                [format %.0f [enc_model::enc_parallel [a ileak] inf [dict get $e T] [a tp_nom] $n]]]
        }
    }
    append m [table {corner "Rf (kOhm)" "Cin (pF)" "gm (mS)" gamma "series white" "series 1/f" parallel "PMOS load" "comp. source" "device only" total "series total (white, 1/f, load)" "leakage shot alone"} $rows]
    append m "\nUnloaded channel (Cdet = 0, no leakage, no compensation current; Cin = Cpar + Cgg), tt, ideal CR-RC^3:\n\n"
    set rows {}
    foreach rf [a rf_list] {
        foreach tp {5e-9 8e-9} {
            set e [enc_point $tt $ttT $W $L $ID 0.0 $tp 0.0 $rf]
            lappend rows [list [expr {$rf/1e3}] [format %.0f [expr {$tp*1e9}]] [format %.0f [dict get $e white]] [format %.0f [dict get $e flicker]] \
                [format %.0f [dict get $e parallel]] [format %.0f [dict get $e load]] "**[format %.0f [dict get $e total]]**"]
        }
    }
    append m [table {"Rf (kOhm)" "tp (ns)" "series white" "1/f" "parallel (Rf)" "PMOS load" total} $rows]
    append m "\n(e- rms.) ENC-optimal peaking time at 5 pF / 2 uA / [expr {$rfw/1e3}] kOhm (tt): [format %.2f [expr {$topt*1e9}]] ns ([format %.0f $eopt] e-).\n\n"
    append m "With the preamp's own closed-loop pole pair tau0 = sqrt(Rf Cin/(2 pi GBP)) (usable GBP of section 4) the chain is not four equal poles at 8 ns: its response to the detector current is 1/((1+s tau0)^2 (1+s b)^2) with b chosen so that it still peaks at 8 ns. Same noise sources, ENC by direct integration (the routine reproduces enc_model exactly for equal poles):\n\n"
    set rows {}
    foreach c [a corners] {
        lassign $c corner temp vdd
        foreach rf [a rf_list] {
            set x [dict get [dict get $R gshape] $corner $rf]
            lappend rows [list "$corner $temp C" [expr {$rf/1e3}] [format %.2f [expr {[dict get $x a]*1e9}]] [format %.2f [expr {[dict get $x b]*1e9}]] \
                [format %.0f [dict get $x ideal]] [format %.0f [dict get $x enc]] [format %+.1f [pct [dict get $x enc] [dict get $x ideal]]] [format %.2f [expr {[dict get $x walk]*1e9}]]]
        }
    }
    append m [table {corner "Rf (kOhm)" "preamp pair (ns)" "booster/filter pair (ns)" "ENC ideal CR-RC^3 (e-)" "ENC GBP-limited (e-)" "change (%)" "time walk 1.2-11 fC at 1 fC (ns)"} $rows]
    append m "\n### Against peaking time (tt, 5 pF, 2 uA)\n\n"
    set rows {}
    foreach e $vstp {
        lappend rows [list [format %.0f [expr {[dict get $e tp]*1e9}]] [expr {[dict get $e rf]/1e3}] [format %.0f [dict get $e white]] [format %.0f [dict get $e flicker]] \
            [format %.0f [dict get $e parallel]] [format %.0f [dict get $e load]] [format %.0f [dict get $e comp]] [format %.0f [dict get $e total]]]
    }
    append m [table {"tp (ns)" "Rf (kOhm)" "series white" "1/f" parallel "PMOS load" comp total} $rows]
    append m "\n!\[ENC vs tp\](img/hand_enc_tp.png)\n\n"
    append m "### Against detector capacitance (tt, 2 uA, Rf [expr {$rfw/1e3}] kOhm; Cdet includes the 1 pF contingency)\n\n"
    set rows {}
    foreach e $vscd {
        lappend rows [list [format %.0f [expr {[dict get $e cdet]*1e12}]] [format %.0f [expr {[dict get $e tp]*1e9}]] [format %.0f [dict get $e white]] \
            [format %.0f [dict get $e flicker]] [format %.0f [dict get $e parallel]] [format %.0f [dict get $e total]]]
    }
    append m [table {"Cdet (pF)" "tp (ns)" "series white" "1/f" parallel total} $rows]

    # choice
    append m "\n## 3. Input device choice\n\n"
    append m [format "Scanned W = %s um, ID = %s mA, L = %s um at tt, 5 pF, 2 uA, 8 ns, Rf %g kOhm (the noisier feedback value). Current allowed for the input branch: 4 mA minus the rest of the budget (section 6) = **%.3g mA**. Minimum channel ENC within that: %.0f e- (W %g, L %g, ID %.3g mA); %d candidates within %.0f %% of it; the tie goes to less current, then less width.\n\n" \
        [join [a W_list] /] [join [lmap x [a ID_list] {expr {$x*1e3}}] /] [join [a lengths] /] [expr {$rfw/1e3}] [expr {$i_in_max*1e3}] \
        [dict get $ch emin] [dict get [dict get $ch best] W] [dict get [dict get $ch best] L] [expr {[dict get [dict get $ch best] ID]*1e3}] [dict get $ch ntie] [expr {[a enc_tie]*100}]]
    set rows {}
    foreach e $scan {
        if {[dict get $e corner] ne $tt || [dict get $e rf] != $rfw || [dict get $e ID] != $ID} continue
        lappend rows [list [dict get $e L] [dict get $e W] [format %.1f [expr {[dict get $e gm]*1e3}]] [format %.2f [expr {[dict get $e cgg]*1e12}]] \
            [format %.1f [dict get $e gmid]] [format %.2f [expr {[dict get $e ft]/1e9}]] [format %.0f [dict get $e white]] [format %.0f [dict get $e flicker]] [format %.0f [dict get $e total]]]
    }
    append m "At the chosen current, against width and length:\n\n"
    append m [table {"L (um)" "W (um)" "gm (mS)" "Cgg (pF)" "gm/ID" "fT (GHz)" "series white" "1/f" "channel total"} $rows]
    append m "\n!\[ENC vs width\](img/hand_enc_width.png)\n\n"
    set d1 [dict get [dict get $hs $tt] d1]
    append m "Reasons:\n\n"
    append m [format "* Width against current: at %.3g mA, widening lowers series white noise only until Cgg (%.2f pF here) becomes a fair share of the 5 pF detector; beyond that gm/ID saturates in weak inversion (peak %.1f at tt) and Cgg keeps growing; 1/f noise falls with gate area. The table above shows the flat optimum.\n" [expr {$ID*1e3}] [expr {[dict get $d1 cgg]*1e12}] [dict get $peak [list $tt $L nfet]]]
    append m [format "* Length: L = 0.15 um gives fT %.2f GHz at the chosen density against %.2f GHz at L = 0.5 um; the preamp GBP (section 4) needs every GHz, so the minimum length is taken even though the longer device has less 1/f noise.\n" [expr {[dict get $d1 ft]/1e9}] [expr {[dict get [devices::at $::hand::S $tt 0.5 nfet [expr {$ID/$W}]] ft]/1e9}]]
    append m [format "* Lower fT than 65 nm: sky130 nfet fT at the chosen point is %.2f GHz (tt) / %.2f GHz (ss); the usable preamp GBP is %.2f GHz (tt) against 3.5 GHz in the 65 nm paper (section 4).\n" [expr {[dict get $d1 ft]/1e9}] [expr {[dict get [dict get [dict get $hs $ss] d1] ft]/1e9}] [expr {[dict get [dict get $gbp $tt] gbp_ok]/1e9}]]
    append m [format "* Current: the input branch takes %.3g mA of the 4 mA; more current buys little ENC (see the width plot) and would starve the booster, filter and discriminator.\n\n" [expr {$ID*1e3}]]

    # headroom
    append m "## 4. Preamplifier: headroom, polarity, leakage, GBP, gain\n\n"
    append m "Topology as in FBCM23: regulated telescopic cascode, NMOS input M1, regulated NMOS cascode M2, low-voltage cascode PMOS load M3 (cascode) over M4 (source). Rf runs from the cascode output to the gate, so the output DC equals VGS1. The regulation amplifier has a PMOS input pair so it can hold VDS1 at [a vds] V (a reference), lower than any NMOS VGS.\n\n"
    set rows {}
    foreach c [a corners] {
        lassign $c corner temp vdd
        set st [dict get $hs $corner]
        foreach k {d1 d2 d3 d4} nm {"M1 input nfet" "M2 cascode nfet" "M3 cascode pfet" "M4 source pfet"} {
            set d [dict get $st $k]
            lappend rows [list "$corner $temp C $vdd V" $nm [format %.0f [dict get $d W]] [dict get $d L] [format %.2f [expr {[dict get $d idw]*1e6}]] \
                [format %.3f [dict get $d vgs]] [format %.3f [dict get $d vstar]] [format %.1f [dict get $d gmid]]]
        }
    }
    append m [table {corner device "W (um)" "L (um)" "ID/W (uA/um)" "|VGS| (V)" "V* (V)" "gm/ID"} $rows]
    append m "\n"
    set rows {}
    foreach c [a corners] {
        lassign $c corner temp vdd
        set st [dict get $hs $corner]
        lappend rows [list "$corner $temp C" $vdd [format %.3f [dict get $st vds1]] [format %.3f [dict get $st vds1_min]] [format %.3f [dict get $st low]] \
            [format %.3f [dict get $st vout]] [format %.3f [dict get $st high]] [format %+.3f [dict get $st up]] [format %+.3f [dict get $st down]]]
    }
    append m [table {corner "VDD (V)" "VDS1 (V)" "VDS1 needed V*1+m (V)" "lowest output VDS1+V*2+m (V)" "output DC = VGS1 (V)" "highest output VDD-V*4-V*3-2m (V)" "swing up (V)" "swing down (V)"} $rows]
    set gp50 [dict get $gainb 50000.0 pre]
    set st_s [dict get $hs $ss]
    append m [format "\nm = %g V per device. Largest preamp swing needed: %.3g fC x %.3g mV/fC (50 kOhm, preamp peak Rf/(e tau0) at tau0 = tp/3 = 8/3 ns) = %.0f mV.\n\n" [a margin] [expr {[a qmax]*1e15}] $gp50 [expr {[a qmax]*1e15*$gp50}]]
    append m "**Polarity.** The output DC sits at VGS1, low in the stack: the room above it (swing up, "
    append m [format "%.0f mV at ss) is much larger than below it (%.0f mV at ss). The channel therefore takes a positive-going preamp output, i.e. electron collection: signal current leaves the input node (n-in-p sensors, the CMS Phase-2 tracker material the paper names). The discriminator fires on a rising signal.\n\n" [expr {[dict get $st_s up]*1e3}] [expr {[dict get $st_s down]*1e3}]]
    append m "**Leakage.** The sensor leakage leaves the input node the same way as the signal; uncompensated it flows through Rf and lifts the DC-coupled output by "
    append m [format "I*Rf = %.0f mV (50 kOhm) / %.0f mV (25 kOhm), which the booster (gain %.3g) would multiply into the discriminator's range. Scheme: a long PMOS current source at the input supplies the leakage (up to %.3g uA), driven by a slow loop that integrates the preamp output against a replica reference (time constant far above the 8 ns shaping, so signals and the 40 MHz bunch pattern do not move it). Its noise, 4kT gamma gm_c with gm_c = 2I/V* = %.3g uS, is in the parallel ENC: %.0f e- at the chosen point (tt, 8 ns), against %.0f e- from the leakage shot noise plus Rf.\n\n" \
        [expr {[a ileak]*50e3*1e3}] [expr {[a ileak]*25e3*1e3}] [dict get $gainb $rfw G] [expr {[a ileak]*1e6}] [expr {2*[a ileak]/[a comp_vstar]*1e6}] [dict get $ebt comp] [dict get $ebt parallel]]
    append m "**GBP.** Transimpedance amplifier with open-loop A(s) = wu/s (GBP wu/2pi), feedback Rf, input capacitance Cin: "
    append m "Z(s) = -Rf / (1 + s/wu + s^2 Rf Cin/wu), a pair of poles at w0 = sqrt(wu/(Rf Cin)), i.e. tau0 = sqrt(Rf Cin / (2 pi GBP)); "
    append m "a small Cf sets the damping to critical. For the chain to be CR-RC^3 (four equal poles on the detector current: preamp 2, booster 1, filter 1) "
    append m "tau0 = tp/3, hence **GBP >= Rf Cin / (2 pi (tp/3)^2)**. Open-loop gain: DC transimpedance error Rf/(1+A0) < "
    append m [format "%g %% needs A0 >= %.0f (%.0f dB). Available: GBP = gm1/(2 pi CL) with CL = drains of M2, M3 + booster input + wiring, capped at fnd/%g for phase margin (fnd = gm2/(2 pi Cx), Cx = M1 drain + M2 gate). A0 = gm1 Rout (regulated cascode down, cascode up), and gm1 (Rout || Rf) with Rf loading the output.\n\n" \
        [expr {[a dc_accuracy]*100}] [dict get [dict get $gbp $tt] a0_req] [expr {20*log10([dict get [dict get $gbp $tt] a0_req])}] [a pm_factor]]
    set rows {}
    foreach c [a corners] {
        lassign $c corner temp vdd
        set g [dict get $gbp $corner]
        foreach rf [a rf_list] {
            set rq [dict get [dict get $g req] $rf]
            lappend rows [list "$corner $temp C" [expr {$rf/1e3}] [format %.2f [expr {[dict get $g Cin]*1e12}]] \
                [format %.2f [expr {[dict get $rq req,5e-9]/1e9}]] [format %.2f [expr {[dict get $rq req,7e-9]/1e9}]] [format %.2f [expr {[dict get $rq req,9e-9]/1e9}]] \
                [format %.2f [expr {[dict get $g gbw_avail]/1e9}]] [format %.2f [expr {[dict get $g fnd]/1e9}]] [format %.2f [expr {[dict get $g gbp_ok]/1e9}]] \
                [format %.2f [expr {[dict get $rq tau0]*1e9}]] [format %.2f [expr {[dict get $rq tpmin]*1e9}]] \
                [format %.0f [expr {20*log10([dict get $g a0])}]] [format %.0f [expr {20*log10([dict get $rq a0_loaded])}]]]
        }
    }
    append m [table {corner "Rf (kOhm)" "Cin (pF)" "GBP needed 5 ns (GHz)" "7 ns" "9 ns" "gm1/(2 pi CL) (GHz)" "fnd (GHz)" "usable GBP (GHz)" "tau0 (ns)" "shortest tp = 3 tau0 (ns)" "A0 (dB)" "A0 with Rf (dB)"} $rows]
    set g [dict get $gbp $tt]
    append m [format "\nCL = %.2f pF (drains of M2 %.2f pF and M3 %.2f pF, kit junction capacitance at zero bias; booster input %.3f pF; wiring), Cx = %.2f pF (M1 drain %.2f pF + Cgg of M2), regulation gain %.0f (tt). Reading: with 5 pF at the input sky130 cannot give the GBP for 5 ns peaking with a CR-RC^3-like chain (the paper's 3.5 GHz would give tau0 = %.2f ns at 50 kOhm with this Cin, also above 5/3 ns); the usable GBP sets the shortest peaking per Rf (table). Unloaded (Cdet = 0), tau0 = %.2f ns at 50 kOhm, shortest CR-RC^3-like tp %.2f ns (the paper's 5-9 ns range was also measured unloaded).\n\n" \
        [expr {[dict get $g CL]*1e12}] [expr {[dict get $g cdb2]*1e12}] [expr {[dict get $g cdb3]*1e12}] [expr {[dict get $g cgg_b]*1e12}] \
        [expr {[dict get $g Cx]*1e12}] [expr {[dict get $g cdb1]*1e12}] [dict get $g areg] [expr {sqrt(50000.0*[dict get $g Cin]/(2*$::hand::pi*3.5e9))*1e9}] \
        [expr {[dict get $g tau_unloaded]*1e9}] [expr {3*[dict get $g tau_unloaded]*1e9}]]
    append m "**Gain budget** (8 ns, four equal poles tau = tp/3 on the detector current; peak of Q Rf G t^3/(6 tau^4) e^(-t/tau) is Q Rf G x 4.5 e^-3 / tau):\n\n"
    set rows {}
    foreach rf [a rf_list] {
        set gb [dict get $gainb $rf]
        lappend rows [list [expr {$rf/1e3}] [format %.2f [dict get $gb pre]] [format %.2f [dict get $gb chain1]] [format %.2f [dict get $gb G]] [a gain_target]]
    }
    append m [table {"Rf (kOhm)" "preamp peak alone, 2 poles (mV/fC)" "chain peak per unit booster gain (mV/fC)" "booster+filter gain needed" "target (mV/fC)"} $rows]

    # budget
    append m "\n## 5. Current budget per channel (1.8 V)\n\n"
    set rows [list [list "input branch (M1-M4)" [format %.3f [expr {$ID*1e3}]] "chosen"]]
    foreach o $others { lappend rows [list [lindex $o 0] [format %.3f [expr {[lindex $o 1]*1e3}]] [lindex $o 2]] }
    lappend rows [list "**total**" "**[format %.3f [expr {$isum*1e3}]]**" "limit 4 mA"]
    append m [table {block "current (mA)" source} $rows]
    append m [format "\nFor %d channels: %.1f mA. " [a n_channels] [expr {[a n_channels]*$isum*1e3}]]
    append m [format "Input branch share: %.0f %% of the channel (FBCM23: about 40 %% of the analog current in the input transistors).\n\n" [expr {100*$ID/$isum}]]

    # limits
    append m "## 6. Brief limits: confirm or revise\n\n"
    set rows {}
    foreach l $lim {
        lassign $l id dec mn mx reason bmn bmx unit
        lappend rows [list $id "$bmn..$bmx $unit" $dec "$mn..$mx" $reason]
    }
    append m [table {id "brief" decision "project limit" "reason (computed)"} $rows]
    append m "\nOffset and trim detail (kit mismatch: sigma(Vth) of one device from the kit's delvto expression):\n\n"
    set rows {}
    foreach c [a corners] {
        lassign $c corner temp vdd
        set o [dict get $off $corner]
        lappend rows [list "$corner $temp C" [format %.3f [expr {[dict get $o s1]*1e3}]] [format %.3f [expr {[dict get $o spre]*1e3}]] [format %.2f [expr {[dict get $o sb]*1e3}]] \
            [format %.2f [dict get $o G]] [format %.1f [expr {[dict get $o sdisc]*1e3}]] [format %.0f [expr {[dict get $o pkpk]*1e3}]] [format %.3f [dict get $o sq]] \
            [format %.3f [dict get $o range]] [format %.4f [dict get $o lsb]] [format %.4f [dict get $o resid_dnl]]]
    }
    append m [table {corner "sigma Vth M1 (mV)" "sigma preamp out (mV)" "sigma booster pair (mV)" "booster gain" "sigma at discriminator (mV)" "6 sigma (mV pk-pk)" "sigma (fC)" "+-4 sigma range (fC)" "LSB 8 bit (fC)" "residual incl. DNL (fC rms)"} $rows]
    append m [format "\nTime walk (ideal CR-RC^3, threshold %.3g fC, %.3g..%.3g fC): %.2f ns at 8 ns, %.2f ns at 5 ns, %.2f ns at 9 ns.\n" [expr {[a qth]*1e15}] [expr {[a qmin_walk]*1e15}] [expr {[a qmax]*1e15}] [expr {$walk*1e9}] [expr {[lindex $walk_rng 0]*1e9}] [expr {[lindex $walk_rng 1]*1e9}]]
    append m [format "Rice rate at 8 ns: closed form series %.1f MHz; from the hand spectrum unloaded %.1f MHz (series-only inversion %+.1f %%), at 5 pF / 2 uA %.1f MHz (%+.1f %%).\n" \
        [expr {[dict get $rice unloaded f0_closed]/1e6}] [expr {[dict get $rice unloaded f0]/1e6}] [dict get $rice unloaded bias] [expr {[dict get $rice spec f0]/1e6}] [dict get $rice spec bias]]
    append m [format "Transient-noise statistics: int rho^2 dtau = %.3g ns at the spec point; a %.3g us record gives %.2g %% rms error; %d Rice crossings (%.3g us unloaded) give %.2g %%.\n\n" [expr {[dict get $rice spec rho2]*1e9}] [expr {$T_tr*1e6}] [expr {$eps_tr*100}] [expr {int(ceil($N_rice))}] [expr {$T_rice*1e6}] [expr {$eps_rice*100}]]

    # cross-check
    append m "## 7. Cross-check: hand model against ngspice .noise\n\n"
    append m [format "xschem/analysis/tb_enc_crosscheck.sch: the chosen device (W %g, L %g, nf %d, sky130 model) with %g pF + %g pF at its gate, drain current servoed to %.3g mA at VDS %g V; parallel noise 2qI + 4kT/Rf (I = %g uA, Rf = %g kOhm) from a shorted resistor copied into the gate by a CCCS; drain current -> ideal CCVS -> ideal CR-RC^3 (noiseless R, VCVS buffers), tp 8 ns. .noise integrated 1 kHz..10 GHz with integ(); gain per electron from a .tran with 1 fC at the gate. The hand value uses only the swept data (interpolated gm, Cgg, gamma, flicker fit), not the bench's operating point.\n\n" \
        $W $L $NF [expr {[a cdet_spec]*1e12}] [expr {[a cpar]*1e12}] [expr {$ID*1e3}] [a vds] [expr {[a ileak]*1e6}] [expr {[a rf_xcheck]/1e3}]]
    set rows {}
    foreach c [a corners] {
        lassign $c corner temp vdd
        set x [dict get $xc $corner result]
        set h [dict get $x h]
        lappend rows [list "$corner $temp C" [format %.2f [expr {[dict get $h cgg]*1e12}]] [format %.2f [expr {[dict get $x cgg_bench]*1e12}]] \
            [format %.2f [expr {[dict get $h gm]*1e3}]] [format %.2f [expr {[dict get $x gm_bench]*1e3}]] \
            [format %.3g [dict get $x vrms]] [format %.3g [dict get $x vrms_ng]] [format %.4g [expr {[dict get $x per_e]*1e9}]] \
            [format %.1f [dict get $x sim]] [format %.1f [dict get $x hand]] "**[format %+.1f [dict get $x diff]] %**"]
    }
    append m [table {corner "Cgg hand (pF)" "Cgg bench op (pF)" "gm hand (mS)" "gm bench (mS)" "vrms integ (V)" "vrms onoise_total (V)" "peak per e- (nV)" "ENC .noise (e-)" "ENC hand (e-)" "hand vs .noise"} $rows]
    append m "\nBy contribution (e-; bench from ngspice's per-source integrated noise, device thermal = `id`, device flicker = `1overf`, parallel = the shorted resistor):\n\n"
    set rows {}
    foreach c [a corners] {
        lassign $c corner temp vdd
        set x [dict get $xc $corner result]
        dict for {k v} [dict get $x comp] {
            lassign $v hv bv
            lappend rows [list "$corner $temp C" $k [format %.1f $hv] [format %.1f $bv] [format %+.1f [pct $hv $bv]]]
        }
    }
    append m [table {corner contribution hand .noise "difference (%)"} $rows]
    append m "\nThe check passes only if the total AND each contribution agree within +-[expr {[a xcheck_tol]*100}] %. It can fail: the same hand model with one deliberate error, against the same bench:\n\n"
    set rows {}
    foreach c [a corners] {
        lassign $c corner temp vdd
        set x [dict get $xc $corner result]
        set ck [dict get $x checks]
        lappend rows [list "$corner $temp C" "none (the model as used)" [format %.1f [dict get $x hand]] [format %+.1f [dict get $ck pct total]] \
            [format %+.1f [dict get $ck pct white]] [format %+.1f [dict get $ck pct flicker]] [format %+.1f [dict get $ck pct parallel]] \
            [expr {[dict get $ck pass] ? "passes" : "FAILS ([join [dict get $ck failing] {, }])"}]]
        foreach {k lab} {no_cgg "Cgg dropped from Cin" gamma_2_3 "gamma = 2/3 (long-channel textbook)" no_flicker "1/f noise dropped"} {
            set mk [dict get $x mchecks $k]
            lappend rows [list "$corner $temp C" $lab [format %.1f [dict get $x mut $k device_total]] [format %+.1f [dict get $mk pct total]] \
                [format %+.1f [dict get $mk pct white]] [format %+.1f [dict get $mk pct flicker]] [format %+.1f [dict get $mk pct parallel]] \
                [expr {[dict get $mk pass] ? "passes" : "FAILS ([join [dict get $mk failing] {, }])"}]]
        }
    }
    append m [table {corner "hand model error" "ENC (e-)" "total vs .noise (%)" "white (%)" "1/f (%)" "parallel (%)" verdict} $rows]

    # assumptions
    append m "\n## 8. Stated design inputs (choices and estimates, not results)\n\n"
    set rows {}
    dict for {k v} $A {
        if {[dict exists $notes $k]} { lappend rows [list $k $v [dict get $notes $k]] }
    }
    append m [table {name value meaning} $rows]
    append m "\nOther inputs (brief or paper): corners [a corners]; L [a lengths] um; Ileak [a ileak] A; Rf [a rf_list] Ohm; tp [a tp_list] s; Cdet [a cdet_list] F; widths [a W_list] um; currents [a ID_list] A; charges [a qmin_walk]..[a qmax] C at threshold [a qth] C; 4 mA; [a dac_bits]-bit DACs; +-[a trim_sigma] sigma.\n"
    return $m
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::hand::main} msg opts]} {
        puts stderr "hand.tcl: $msg"
        # a crash shows where it happened; failed points were each printed with their error
        if {[dict get $opts -errorcode] ne "HAND_FAILED"} { puts stderr [dict get $opts -errorinfo] }
        exit 1
    }
}
