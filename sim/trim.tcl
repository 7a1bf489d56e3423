#!/usr/bin/env tclsh
# Threshold trim Monte Carlo (bench trim_mc, xschem/benches/tb_trim_mc.sch; registry sim/benches_trim.tsv).
#   tclsh sim/trim.tcl ?-set ci+skew? ?-corner C -temp T -vdd V? ?-runs 30? ?-seed 1? ?-jobs 2? ?-target 1.0?
#                      ?-leak {0 2}? ?-out FILE? ?-plots DIR? ?-noplot 0?
# One worker process per corner (at most -jobs at a time), each keeping ONE ngspice loaded on a pipe
# (runner::session_open) on the corner's *_mm deck. Per Monte Carlo run: `reset` (a new mismatch draw, the n-th of
# `setseed SEED`), then that draw is kept through the whole search: only `alter` of the code sources, the probe
# IPRB and VCAL follow, and no reset until the next run.
#
# Threshold of a run at signed trim code k (k > 0: trim DAC A sinks k LSB from AP; k < 0: DAC B sinks -k from AN):
#   Q(k) = (Vtrip - D(k)) / G                                                          fC
#   D(k)  = v(ap) - v(an) at rest, settled at code k
#   Vtrip = v(ap) - v(an) at which DOUT flips: the bench probe IPRB (current into AP) ramped slowly through it
#   G     = peak of v(ap) - v(an) per fC for a 1 fC injection through the 52 fF CAL capacitor: fine transient
#           (0.5 ns steps) on the corner's nominal channel, one figure per corner (a per-run gain transient
#           would add a second full operating point per run)
# i.e. the charge whose pulse at the discriminator's input just reaches its trip point.
#
# Operating points. Each run's state is ONE transient (20 ns maximum steps) that is paused (stop when time > t),
# altered and resumed for every step of the search: the state carries over from code to code and each code is held
# until v(ap) - v(an) has settled (change < settle_tol over settle_chk). Its operating point is ngspice's Newton op,
# checked physical; where it is not, the run's state is a 40 us transient from zero instead (uic, 5 ns steps: the
# project's transient op carried on) and the search transient continues from it (see start). A trim step only moves
# the booster outputs (the DAC currents act after the preamp and its slow leakage loop), whose time constant is the
# load resistor times the filter capacitance (about 10 ns), so 100 ns plus a 50 ns check settles it. Every run's
# settled state is checked (op_vin, as in the channel benches); trim_start_newton records which start it had.

# Detector leakage (-leak, uA; default 0 and 2): the bench's ILEAK (DC current out of the input node, as in
# tb_charge_response) is set by `alter` (leak_cmds). Every mismatch draw is trimmed at each leakage in turn, the same
# draw (no reset between them), each from its own operating point (start). The global code of a corner is found at
# 0 uA (the tile's code; the per-channel trim must absorb a channel's leakage), the gain G at each leakage. At
# 2 uA the resting v(ap)-v(an) of the nominal channel lies +37 mV (tt), +240 mV (ss/-40 C/1.71 V) and +26 mV
# (ff/85 C/1.89 V) above its 0 uA level (Rf 50 kOhm, global code 0), i.e. the untrimmed threshold 0.7 to 4.6 fC
# lower. Guard (leak_check): in every draw the untrimmed resting level at L uA must lie more than leak_min x L
# (5 mV per uA) above the 0 uA one, else the leakage did not reach the channel and the job stops.

# Binary search: k in -255..255; Q(-255), Q(255) measured first (the trim range of the run, also the
# trimmability test), then 9 halvings keep Q(lo) < target <= Q(hi); the final code is whichever of lo, hi is
# closer. Back at k = 0 the settled D must equal the first one (same mismatch draw through the search), then at
# the final code Vtrip is measured again. Time per trim step and per run is printed (stderr) and recorded.
# The tile's global code per corner puts the nominal channel's threshold at the target (-target, 1 fC).
# Corners can be split over workers (-split): a worker skips the draws of the runs before its first (reset only).
# The global code of each corner is found first, by one worker a corner, and handed to the corner's parts; every
# worker has its own run folder (runner option worker).
#
# Results: build/results/trim_mc.schematic.tsv in the runner's columns. Raw rows per run come from the session's
# `echo RESULT` lines (runner::session_results); per-run figures (fC) from ::derive::trim_mc and per-corner
# figures (trim_residual_rms, trim_range_sigma, ...) from ::derive::trim_corner (sim/derive_trim.tcl). Every
# quantity carries its leakage: trim_q_untrim:leak2, trim_residual_rms:leak0, ... (make check holds a row by its
# worst case over them); trim_leak_shift:leakL (V, per run) is the draw's resting-level shift from 0 uA. A run that
# is not trimmed (its search failed, its error after trim is above one trim LSB, or it has no row) is a case of the
# gated rows with a word for its value (trim_residual_rms:run7:leak2 failed): make check fails the row and names it.
# Also build/trim/trim_table.md (per-corner table) and build/plots/trim_hist_<corner>.png (gnuplot pngcairo).

package require Tcl 8.6
source [file join [file dirname [info script]] runner.tcl]

namespace eval ::trim {
    variable o [dict create -set ci+skew -corner "" -temp 27 -vdd 1.80 -runs 30 -seed 1 -jobs 2 -target 1.0 \
                    -out "" -plots "" -noplot 0 -leak {0 2} -worker 0 -registry "" -gcode "" -gain "" -view schematic -first 0 -split 2 -reuse 0 -merge 0 -maxstep 20n -netlist "" -global 0]
    variable lsb_g 0.5e-6     ;# global DAC LSB (IBIAS 4 uA / 8)
    variable lsb_t 0.2e-6     ;# trim DAC LSB (IBIAS 1.6 uA / 8)
    variable kmax 255
    variable settle_init 40e-6
    variable settle_step 100e-9
    variable settle_chk 50e-9
    variable maxstep 20n
    variable start_kind newton
    variable settle_tol 30e-6
    variable settle_rest 400e-6
    variable settle_max 80
    # ramp of 0.01 mV/ns at 20 ns steps: Vtrip resolved to 0.2 mV (0.004 fC), well inside one trim LSB (0.017 fC)
    variable trip_window 0.008
    variable trip_rate 0.01e6
    variable rp_guess 4.7e3
    variable ch ""
    variable last_q {}
    variable op_state {}
    variable vcal0 0.9
    variable cinj 52e-15
    variable now 0
    variable vdd 1.8
    variable nsteps 0
    variable tsteps 0
    variable nadv 0
    variable optran_ok 0
    # leak_check: the least resting-level shift per uA of leakage (V/uA); the nominal channel's smallest is
    # 13 mV/uA (ff/85 C/1.89 V)
    variable leak_min 5e-3
}

# the bench's detector leakage, ua in uA (ILEAK: current out of the input node IN)
proc ::trim::leak_cmds {ua} { return "alter ILEAK dc = [expr {$ua * 1e-6}]\n" }

# quantity name of a figure at leakage ua
proc ::trim::leak_q {q ua} { return "$q:leak$ua" }

# The leakage must reach the channel: at the untrimmed code the resting v(ap)-v(an) of one draw at ua uA (dl) must
# lie more than leak_min x ua above the one at 0 uA (d0). Returns the shift (V).
proc ::trim::leak_check {d0 dl ua} {
    variable leak_min
    set sh [expr {$dl - $d0}]
    if {!($sh > $leak_min * $ua)} {
        error [format "trim: leakage %s uA not applied: resting v(ap)-v(an) moved %+.2f mV from 0 uA (at least %+.1f mV expected)" \
                   $ua [expr {$sh * 1e3}] [expr {$leak_min * $ua * 1e3}]]
    }
    return $sh
}

# gain G (V/fC) at leakage ua: gains is {ua G ...}, or one figure for every leakage (-gain by hand)
proc ::trim::gain_at {gains ua} {
    if {[llength $gains] == 1} { return $gains }
    foreach {l G} $gains { if {$l == $ua} { return $G } }
    runner::fail "trim: no gain at $ua uA leakage (have: $gains)"
}

# file-name tag of the view: the extracted view's global codes and parts are kept apart from the schematic's
proc ::trim::vtag {} { expr {[dict get $::trim::o -view] eq "schematic" ? "" : "_[dict get $::trim::o -view]"} }

# the bench netlist made once by the parent: workers netlisting it at the same time overwrote each other's file
proc ::trim::netopt {} { expr {[dict get $::trim::o -netlist] eq "" ? {} : [list netlist [dict get $::trim::o -netlist]]} }

proc ::trim::cmd {text} { runner::session_cmd $::trim::ch $text }

# value of a RESULT line printed by the session
proc ::trim::res {text q} {
    foreach r [runner::session_results $text] { if {[lindex $r 0] eq $q} { return [lindex $r 1] } }
    runner::fail "trim: no $q in session output: [string range $text end-300 end]"
}

proc ::trim::bits {code} {
    set out {}
    for {set i 0} {$i < 8} {incr i} { lappend out [expr {($code >> $i) & 1}] }
    return $out
}

# alter the 8 code sources of one DAC (prefix VG, VA or VB)
proc ::trim::code_cmds {prefix code} {
    variable vdd
    set c {}
    set i 0
    foreach b [bits $code] { append c "alter ${prefix}$i dc = [expr {$b ? $vdd : 0}]\n"; incr i }
    return $c
}

proc ::trim::signed_cmds {k} {
    append c [code_cmds VA [expr {$k > 0 ? $k : 0}]] [code_cmds VB [expr {$k < 0 ? -$k : 0}]]
}

# state at the last time point of the paused transient
set ::trim::probe {let nn = length(time) - 1
let bt_ap = v(ap)[nn]
let bt_an = v(an)[nn]
let bt_d = bt_ap - bt_an
let bt_do = v(dout)[nn]
let bt_po = v(xch.pout)[nn]
let bt_in = v(in)[nn]
let bt_t = time[nn]
echo RESULT s_d $&bt_d V
echo RESULT s_ap $&bt_ap V
echo RESULT s_an $&bt_an V
echo RESULT s_do $&bt_do V
echo RESULT s_po $&bt_po V
echo RESULT s_in $&bt_in V
echo RESULT s_t $&bt_t s}

proc ::trim::state {text} {
    set s {}
    foreach q {d ap an do po in t} { dict set s $q [res $text s_$q] }
    return $s
}

# run the paused transient on by dt; returns the state
proc ::trim::advance {dt {pre ""}} {
    variable now
    incr ::trim::nadv
    set now [expr {$now + $dt}]
    state [cmd "${pre}delete all\nstop when time > $now\nresume\n$::trim::probe"]
}

# hold until v(ap)-v(an) has settled. After a code change it settles with a tail of about 230 ns (measured at
# tt_mm: 50 ns changes -941, -477, -303, -209, -151 uV ...); holding until one 50 ns change is below settle_tol
# (30 uV) takes about 800 ns. From three samples the rest of the tail is estimated as a geometric series,
# delta * r / (1 - r) with r the ratio of the last two changes; once that estimate is below settle_rest the
# value is taken with it added (on the trace above: 500 ns, within 70 uV = 0.0013 fC of the settled value).
proc ::trim::settle {first {pre ""} {tol ""}} {
    variable settle_chk; variable settle_tol; variable settle_max; variable settle_rest
    if {$tol eq ""} { set tol $settle_tol }
    set s [advance $first $pre]
    set dprev ""
    set trace {}
    for {set i 0} {$i < $settle_max} {incr i} {
        set s2 [advance $settle_chk]
        set delta [expr {[dict get $s2 d] - [dict get $s d]}]
        if {abs($delta) < $tol} { return $s2 }
        if {$dprev ne "" && $dprev != 0} {
            set r [expr {$delta / $dprev}]
            if {$r > 0 && $r < 0.85} {
                set rest [expr {$delta * $r / (1.0 - $r)}]
                if {abs($rest) < $settle_rest} { return [dict set s2 d [expr {[dict get $s2 d] + $rest}]] }
            }
        }
        set dprev $delta
        lappend trace [format %.1f [expr {$delta * 1e6}]]
        set s $s2
    }
    runner::fail "trim: v(ap)-v(an) did not settle to $tol V in [expr {$settle_max * $settle_chk}] s (ap [dict get $s2 ap], an [dict get $s2 an], pout [dict get $s2 po], dout [dict get $s2 do]; last 50 ns changes [lrange $trace end-5 end] uV)"
}

proc ::trim::physical {s where} {
    variable vdd
    set ok [expr {[dict get $s ap] > 0.3 && [dict get $s ap] < $vdd && [dict get $s an] > 0.3 && [dict get $s an] < $vdd \
                      && [dict get $s po] > 0.2 && [dict get $s po] < 1.2}]
    return [expr {[dict get $s in] + ($ok ? 0 : 100)}]
}

# set signed trim code k, settle, return D(k) and the state (one trim step)
proc ::trim::at_code {k} {
    variable settle_step; variable nsteps; variable tsteps
    set t0 [clock milliseconds]
    # at the ends of the range a DAC may leave its compliance and settle slowly: only the reach is read there
    set s [settle $settle_step [signed_cmds $k] [expr {abs($k) == $::trim::kmax ? 1e-3 : ""}]]
    incr nsteps; incr tsteps [expr {[clock milliseconds] - $t0}]
    return $s
}

proc ::trim::high {s} { expr {[dict get $s do] > $::trim::vdd / 2} }

# trip point of the discriminator in v(ap)-v(an): the bench probe IPRB (current into AP) is ramped slowly
# (trip_rate) across a window of +-trip_window around the expected trip point; Vtrip = v(ap)-v(an) when DOUT
# crosses VDD/2. The window widens if DOUT does not cross inside it.
proc ::trim::vtrip {d0 {expect 0}} {
    variable trip_window; variable now; variable vdd; variable rp_guess; variable trip_rate
    set w $trip_window
    for {set tries 0} {$tries < 5} {incr tries} {
        set ia [expr {($expect - $w - $d0) / $rp_guess}]
        set ib [expr {($expect + $w - $d0) / $rp_guess}]
        set t0 $now
        set t1 [expr {$t0 + 1e-9}]
        set t2 [expr {$t0 + 150e-9}]
        set t3 [expr {$t2 + 2.0 * $w / $trip_rate}]
        set t4 [expr {$t3 + 1e-9}]
        set t5 [expr {$t3 + 200e-9}]
        set now $t5
        set out [cmd [join [list "alter @IPRB\[pwl\] = \[ 0 0 $t0 0 $t1 $ia $t2 $ia $t3 $ib $t4 0 1 0 \]" \
            "delete all" "stop when time > $now" "resume" \
            "let bt_dd = v(ap) - v(an)" \
            "meas tran bt_lo find v(dout) at=$t2" "meas tran bt_hi find v(dout) at=$t3" \
            "meas tran bt_da find bt_dd at=$t2" "meas tran bt_db find bt_dd at=$t3" \
            {echo RESULT v_lo $&bt_lo V} {echo RESULT v_hi $&bt_hi V} {echo RESULT v_da $&bt_da V} {echo RESULT v_db $&bt_db V} \
            $::trim::probe] \n]]
        if {[res $out v_lo] < $vdd / 2 && [res $out v_hi] > $vdd / 2} {
            # DOUT crossed inside the ramp: only now is the crossing measured (a failed meas is an ngspice error)
            # DOUT read at t3 is interpolated: its first sample above VDD/2 may be the step after t3 (seen once at
            # tt, run 17), so the search runs one maximum step past t3 and the crossing is clamped to the ramp
            set o2 [cmd [join [list \
                "let bt_m = (time ge $t2) * (time le [expr {$t3 + 25e-9}]) * (v(dout) gt [expr {$vdd / 2}])" \
                "let bt_tt = time + (1 - bt_m) * 10" "let bt_tx = vecmin(bt_tt)" {echo RESULT v_tx $&bt_tx s}] \n]]
            set tx [res $o2 v_tx]
            if {$tx > $t3 + 25e-9} { runner::fail "trim: no DOUT crossing found in the ramp" }
            set tx [expr {min(max($tx, $t2), $t3)}]
            set o2 [cmd [join [list "meas tran bt_vt find bt_dd at=$tx" {echo RESULT v_vt $&bt_vt V}] \n]]
            set rp [expr {([res $out v_db] - [res $out v_da]) / ($ib - $ia)}]
            if {$rp > 500} { set rp_guess $rp }
            return [res $o2 v_vt]
        }
        set w [expr {$w * 2}]
    }
    runner::fail "trim: discriminator did not flip within +-$w V of the expected trip point"
}

# gain: fine transient from the transient op, 1 fC step on CAL; returns {G op_vin}
proc ::trim::gain {} {
    variable vcal0; variable cinj
    set v1 [expr {$vcal0 - 1e-15 / $cinj}]
    # the pulse is set before the op: an alter between op and tran makes ngspice solve the tran's op again,
    # which here can land on another DC solution; the tran's first point is checked against the op
    set op [cmd [join [list \
        "alter @VCAL\[pulse\] = \[ $vcal0 $v1 20n 0.5n 0.5n 300n 1 \]" "op" \
        {echo RESULT o_ap $&v(ap) V} {echo RESULT o_an $&v(an) V}] \n]]
    no_optran $op "gain op"
    set out [cmd [join [list \
        "tran 0.05n 90n 0 0.5n" \
        "let bt_d = v(ap) - v(an)" \
        "meas tran bt_d0 find bt_d at=19.5n" \
        "meas tran bt_dm max bt_d from=20n to=90n" \
        "meas tran bt_q integ i(vcal) from=19n to=23n" \
        "meas tran bt_a0 find v(ap) at=1n" \
        "meas tran bt_b0 find v(an) at=1n" \
        "meas tran bt_p0 find v(xch.pout) at=1n" \
        "meas tran bt_i0 find v(in) at=1n" \
        "let bt_g = (bt_dm - bt_d0) / abs(bt_q) * 1e-15" \
        {echo RESULT g_g $&bt_g V/fC} \
        {echo RESULT g_q $&bt_q C} \
        {echo RESULT s_ap $&bt_a0 V} \
        {echo RESULT s_an $&bt_b0 V} \
        {echo RESULT s_po $&bt_p0 V} \
        {echo RESULT s_in $&bt_i0 V} \
        "alter @VCAL\[pulse\] = \[ $vcal0 $vcal0 20n 0.5n 0.5n 300n 1 \]"] \n]]
    no_optran $out "gain transient's op"
    set s [dict create ap [res $out s_ap] an [res $out s_an] po [res $out s_po] in [res $out s_in]]
    if {abs([res $out s_ap] - [res $op o_ap]) > 1e-3 || abs([res $out s_an] - [res $op o_an]) > 1e-3} {
        runner::fail "trim: gain transient started away from the op (ap [res $out s_ap] / [res $op o_ap], an [res $out s_an] / [res $op o_an])"
    }
    set ::trim::op_state [dict create ap [res $op o_ap] an [res $op o_an]]
    return [list [res $out g_g] [physical $s op] [expr {abs([res $out g_q]) * 1e15}]]
}

# The bench's start-up .control sets `optran 0 0 0 5n 12u 0` (its own check), and that setting stays in force in a
# kept-loaded session until a `reset`: every op whose direct iteration fails then skips gmin and source stepping and
# is a 12 us transient from zero instead. At ff/85 C/1.89 V that is what the flow's "gmin stepping" of the nominal
# channel was (the nominal session had no reset): the leakage loop's hold node (xch.xpre.ea2 on CSLOW) was still
# 26 mV and the preamp output 8.3 mV short of the settled state after 12 us, and the search transient went on
# drifting with its 3.5 us time constant. Every op the search takes is checked not to be one (optran_ok: the
# explicit transient-op fallback of global_code).
proc ::trim::no_optran {text where} {
    if {!$::trim::optran_ok && [string first "Transient op started" $text] >= 0} {
        error "trim: $where: the operating point was ngspice's transient op (optran in force), not Newton or gmin stepping"
    }
    return $text
}

# a new transient (its op taken by ngspice), paused at ::trim::now; opts = max step and flags; returns the state
proc ::trim::begin {opts} {
    state [no_optran [cmd "delete all\nstop when time > $::trim::now\ntran 1n 1 0 $opts\n$::trim::probe"] "search transient's op"]
}

# run script in the caller with the direct Newton iteration cut short (itl1 50), i.e. by gmin stepping; the bench's
# itl1 = 400 is set back afterwards
proc ::trim::gmin_stepping {script} {
    cmd "option itl1=50"
    set rc [catch {uplevel 1 $script} r opts]
    cmd "option itl1=400"
    return -options $opts $r
}

# start the search transient at codes (g, k=0), IPRB 0; returns the settled state. Its operating point is
# ngspice's Newton op (gmin stepping): measured on this deck at tt_mm it equals the state a 12 us transient from
# zero settles to (v(ap)-v(an) within 14 uV) at a fraction of the time. Newton may land on a non-physical state of
# the kit's res_xhigh_po model (see sim/op_checked.ngs): then the run falls back to the transient from zero (uic,
# 5 ns steps, settle_init = 40 us: the leakage loop's tail at ff/85 C), the project's transient op carried on, and the search transient continues from it.
proc ::trim::start {g} {
    variable now; variable settle_init; variable vdd
    cmd "[code_cmds VG $g][signed_cmds 0]alter @IPRB\[pwl\] = \[ 0 0 1 0 \]\ndestroy all"
    set now $::trim::settle_chk
    set s [begin $::trim::maxstep]
    if {[physical $s newton] < 1.0} {
        variable start_kind newton
        return [settle $::trim::settle_chk]
    }
    # at ff/85 C the direct iteration can end with the preamp output at VDD; gmin stepping (direct iteration cut
    # short by itl1 = 50) finds the physical state there
    puts stderr "trim: Newton op not physical (pout [dict get $s po] V): gmin stepping"
    cmd "destroy all"
    set s [gmin_stepping {begin $::trim::maxstep}]
    if {[physical $s gmin] < 1.0} {
        variable start_kind gmin
        return [settle $::trim::settle_chk]
    }
    # ff_mm/85 C/1.89 V, draw 0 of seed 1: Newton ends with pout 1.14 V, gmin stepping with AN at 2 mV. Source
    # stepping as a third op (gminsteps 0) stops the tran's op with "singular matrix" (check node ap), an error to
    # the runner. The transient from zero reaches the physical state, but the leakage loop's hold node
    # (xch.xpre.ea2, CSLOW) settles with a 3.6 us time constant there: after 12 us v(ap)-v(an) was 121 mV and ea2
    # 30 mV short of the 60 us state, after 40 us 0.05 mV and 0.015 mV (settle_init = 40 us).
    variable start_kind transient
    puts stderr "trim: Newton op not physical (ap [dict get $s ap] an [dict get $s an] V): transient from zero"
    set now $settle_init
    cmd "destroy all"
    set s [begin "5n uic"]
    # the search goes on in this transient (5 ns steps): a second transient would take its op by Newton again, which
    # here can land on the same non-physical state (seen: AN at VDD)
    return [settle $::trim::settle_chk]
}

# threshold at signed code k (one trim step); D(k) is kept in the caller's dict named dvar
proc ::trim::q_at {vtu G dvar k} {
    upvar 2 $dvar d
    set s [at_code $k]
    dict set d $k [dict get $s d]
    return [expr {($vtu - [dict get $s d]) / $G}]
}

# Binary search of the signed trim code: measure is a command prefix, {*}$measure k -> threshold Q(k) (fC),
# increasing with k. The two ends are measured first (they are the run's trim range); if the target lies outside,
# the nearer end is returned. Otherwise the search brackets the target and halves the bracket: the first bracket is
# +-bracket codes around the code the two ends predict by linear interpolation (the DACs are linear to well under
# an LSB between the ends), doubled outwards until Q(lo) < target <= Q(hi); then halvings until hi = lo + 1, and the
# closer of lo and hi is returned. Seven steps where the prediction holds, against eleven for halving the whole
# range. Every Q measured is left in ::trim::last_q (dict k -> Q).
proc ::trim::search {measure target kmax {bracket 4}} {
    set q [dict create]
    foreach k [list -$kmax $kmax] { dict set q $k [{*}$measure $k] }
    set qlo [dict get $q -$kmax]; set qhi [dict get $q $kmax]
    if {$qhi < $qlo} {
        set ::trim::last_q $q
        error "trim: threshold falls with the trim code (Q(-$kmax) = $qlo, Q($kmax) = $qhi fC)"
    }
    if {$target <= $qlo} {
        set ::trim::last_q $q
        return -$kmax
    } elseif {$target > $qhi} {
        set ::trim::last_q $q
        return $kmax
    }
    set kp [expr {int(round(-$kmax + ($target - $qlo) / ($qhi - $qlo) * 2.0 * $kmax))}]
    set lo [expr {max(-$kmax, $kp - $bracket)}]
    set hi [expr {min($kmax, $kp + $bracket)}]
    foreach k [list $lo $hi] { if {![dict exists $q $k]} { dict set q $k [{*}$measure $k] } }
    set w $bracket
    while {[dict get $q $lo] >= $target} {
        set hi $lo
        set w [expr {2 * $w}]
        set lo [expr {max(-$kmax, $lo - $w)}]
        if {![dict exists $q $lo]} { dict set q $lo [{*}$measure $lo] }
    }
    while {[dict get $q $hi] < $target} {
        set lo $hi
        set w [expr {2 * $w}]
        set hi [expr {min($kmax, $hi + $w)}]
        if {![dict exists $q $hi]} { dict set q $hi [{*}$measure $hi] }
    }
    while {$hi - $lo > 1} {
        set mid [expr {int(floor(($lo + $hi) / 2.0))}]
        dict set q $mid [{*}$measure $mid]
        if {[dict get $q $mid] < $target} { set lo $mid } else { set hi $mid }
    }
    set ::trim::last_q $q
    return [expr {abs([dict get $q $lo] - $target) <= abs([dict get $q $hi] - $target) ? $lo : $hi}]
}

# The mismatch draw must be the same from the first to the last step of a run: back at the untrimmed code the
# settled D must equal the first one (a reset or reseed between steps would move it by the offset's sigma).
proc ::trim::same_draw {d_first d_again {tol 0.5e-3}} {
    if {abs($d_again - $d_first) > $tol} {
        error "trim: mismatch draw changed during the search: v(ap)-v(an) at the untrimmed code $d_first V, again $d_again V"
    }
    return 1
}

# One Monte Carlo run (the draw is already made). Returns {quantity value unit} rows.
proc ::trim::one_run {g G target} {
    variable kmax
    set rows {}
    lappend rows [list trim_gain $G V/fC]
    set su [start $g]
    lappend rows [list op_vin [physical $su settled] V] [list trim_start_newton [expr {$::trim::start_kind in {newton gmin}}] flag]
    set d0u [dict get $su d]
    set vtu [vtrip $d0u]
    lappend rows [list trim_d0_untrim $d0u V] [list trim_vtrip_untrim $vtu V]
    set d [dict create]
    set best [search [list ::trim::q_at $vtu $G d] $target $kmax]
    set q $::trim::last_q
    lappend rows [list trim_d0_kmin [dict get $d -$kmax] V] [list trim_d0_kmax [dict get $d $kmax] V]
    # same draw kept through the search: the untrimmed code again
    same_draw $d0u [dict get [at_code 0] d]
    set st [at_code $best]
    lappend rows [list op_vin:trimmed [physical $st trimmed] V] \
        [list trim_vlow_trim [expr {min([dict get $st ap], [dict get $st an])}] V]
    set d0t [dict get $st d]
    set vtt [vtrip $d0t $vtu]
    lappend rows [list trim_code $best code] [list trim_d0_trim $d0t V] [list trim_vtrip_trim $vtt V] \
        [list trim_target $target fC] [list trim_lsb_code [expr {$::trim::lsb_t}] A] [list trim_gcode $g code]
    return $rows
}

# nominal (no mismatch) channel at this corner: global code that puts the threshold at the target
proc ::trim::global_code {corner temp vdd target} {
    variable lsb_g
    set job [runner::prepare trim_mc {*}[::trim::netopt] view [dict get $::trim::o -view] corner $corner temp $temp vdd $vdd seed 1 runs 1 worker nominal]
    variable ch [runner::session_open [dict get $job deck]]
    # the bench's start-up optran is cleared (no_optran): without it the fallback below was a 12 us transient op,
    # not gmin stepping. The nominal deck has no mismatch: reset redraws nothing.
    cmd "reset"
    # the tile's global code at 0 uA leakage
    cmd [leak_cmds 0]
    set G [nominal_gain $corner]
    set s0 [start 0]
    # the gain was measured from its own op: it must be the state the search transient settles to (a 5 us transient
    # op is not: the preamp output is still 10 mV off and AN 125 mV off at tt)
    foreach n {ap an} {
        if {abs([dict get $s0 $n] - [dict get $::trim::op_state $n]) > 3e-3} {
            runner::fail "trim: continuation settled at v($n) = [dict get $s0 $n] V, the gain's op at [dict get $::trim::op_state $n] V"
        }
    }
    puts stderr "trim $corner nominal: op ap/an [dict get $::trim::op_state ap] / [dict get $::trim::op_state an] V, continuation [dict get $s0 ap] / [dict get $s0 an] V"
    set vt [vtrip [dict get $s0 d]]
    set s1 [settle $::trim::settle_step [code_cmds VG 32]]
    set slope [expr {([dict get $s0 d] - [dict get $s1 d]) / 32.0}]
    # the gain at every leakage of the job, as at 0 uA: codes 0, probe off, no stop left from the search transient
    # (its `stop when time > t` in force at the gain's op: "time: no such node")
    set gains [list 0 $G]
    foreach ua [dict get $::trim::o -leak] {
        if {$ua == 0} continue
        cmd "[leak_cmds $ua][code_cmds VG 0][signed_cmds 0]alter @IPRB\[pwl\] = \[ 0 0 1 0 \]\ndelete all\ndestroy all"
        lappend gains $ua [nominal_gain "$corner $ua uA"]
    }
    runner::session_close $ch
    set need [expr {$target * $G - ($vt - [dict get $s0 d])}]
    set g [expr {int(round($need / $slope))}]
    return [list [expr {$g < 0 ? 0 : ($g > 255 ? 255 : $g)}] $gains]
}

# gain of the nominal channel at the present leakage: Newton op first; a non-physical state (res_xhigh_po body model)
# is solved again by gmin stepping, then by a 20 us transient op (which stays in force in this session)
proc ::trim::nominal_gain {where} {
    lassign [gain] G opv
    if {$opv < 0.3 || $opv > 1.0} {
        puts stderr "trim $where nominal: Newton op not physical (op_vin $opv): gmin stepping"
        lassign [gmin_stepping gain] G opv
    }
    if {$opv < 0.3 || $opv > 1.0} {
        puts stderr "trim $where nominal: gmin stepping not physical (op_vin $opv): 20 us transient op"
        cmd "optran 0 0 0 5n 20u 0"
        set ::trim::optran_ok 1
        lassign [gain] G opv
    }
    if {$opv < 0.3 || $opv > 1.0} { runner::fail "trim: nominal op not physical at $where (op_vin $opv)" }
    return $G
}

# the cache file holds {gcode {ua G ...}}: usable when it has a gain for every leakage of the job
proc ::trim::global_usable {file} {
    if {![file exists $file]} { return 0 }
    set fh [open $file]; set gG [read $fh]; close $fh
    set have [expr {[llength [lindex $gG 1]] == 1 ? {} : [dict keys [lindex $gG 1]]}]
    foreach ua [dict get $::trim::o -leak] { if {[lsearch -real $have $ua] < 0} { return 0 } }
    return 1
}

proc ::trim::global_cache {base temp vdd target} {
    file join $runner::build trim global_${base}_${temp}_${vdd}_[format %g $target][::trim::vtag].txt
}

# Worker: one corner, all runs (or its part of them), rows in the runner's columns to -out; with -global 1 only the
# corner's global code and gain (into its cache file)
proc ::trim::worker {} {
    variable o; variable ch; variable vdd; variable nsteps; variable tsteps
    set corner [dict get $o -corner]; set temp [dict get $o -temp]; set vdd [dict get $o -vdd]
    set ::trim::maxstep [dict get $o -maxstep]
    set target [dict get $o -target]; set runs [dict get $o -runs]; set seed [dict get $o -seed]
    set base [regsub {_mm$} $corner {}]
    set t0 [clock milliseconds]
    set g [dict get $o -gcode]; set G [dict get $o -gain]
    # the corner's global code: given by the parent (found once per corner before its parts start), or found here
    # by a -global worker, the only process that writes the corner's cache file
    set cache [global_cache $base $temp $vdd $target]
    if {$g eq "" || $G eq ""} {
        lassign [global_code $base $temp $vdd $target] g G
        file mkdir [file dirname $cache]
        set fh [open $cache w]; puts $fh [list $g $G]; close $fh
    }
    set leaks [dict get $o -leak]
    puts stderr [format "trim %s/%s/%s: global code %d (nominal threshold at %.2f fC, 0 uA), gain %s mV/fC at %s uA, %.1f s" $base $temp $vdd $g $target \
                     [join [lmap ua $leaks {format %.2f [expr {[gain_at $G $ua] * 1e3}]}] " / "] [join $leaks " / "] \
                     [expr {([clock milliseconds] - $t0) / 1000.0}]]
    if {[dict get $o -global]} return
    set job [runner::prepare trim_mc {*}[::trim::netopt] view [dict get $o -view] corner ${base}_mm temp $temp vdd $vdd seed $seed runs $runs worker r[dict get $o -first]]
    set ch [runner::session_open [dict get $job deck]]
    cmd "setseed $seed"
    set first [dict get $o -first]
    # runs before -first: their draws are made (reset) and skipped, so a corner can be split over two workers
    for {set r 0} {$r < $first} {incr r} { cmd "reset" }
    set rows {}
    set tall [clock milliseconds]
    for {set r $first} {$r < $first + $runs} {incr r} {
        # a new mismatch draw (the run's operating point is the continuation from zero, see start), trimmed at each
        # leakage in turn
        cmd "reset"
        set d0 [dict create]
        foreach ua $leaks {
            set tr [clock milliseconds]
            set nsteps 0; set tsteps 0; set ::trim::nadv 0
            cmd [leak_cmds $ua]
            if {[catch {one_run $g [gain_at $G $ua] $target} raw]} {
                # a run that fails is kept (trim_failed): it enters the corner's gated rows as a failed run and fails
                # them (derive::trim_corner); the draw of the next run is unaffected (the next reset)
                puts stderr "trim $base run $r, $ua uA: FAILED: $raw"
                lappend rows [list trim_mc [dict get $o -view] ${base}_mm $temp $vdd $r $seed [leak_q trim_failed $ua] 1 count]
                runner::write_results [dict get $o -out] $rows
                continue
            }
            set ms [expr {[clock milliseconds] - $tr}]
            lappend raw [list trim_step_ms [expr {double($tsteps) / $nsteps}] ms] [list trim_steps $nsteps count] [list trim_advances $::trim::nadv count] [list trim_run_s [expr {$ms / 1000.0}] s]
            set rr [lmap x $raw {list {*}$x $r}]
            set rr [derive::apply trim_mc $rr]
            set qd [dict create]
            foreach x $rr { dict set qd [lindex $x 0] [lindex $x 1] }
            # the same draw at 0 uA and here: the leakage must have moved the resting level (the job stops if not)
            dict set d0 $ua [dict get $qd trim_d0_untrim]
            if {$ua != 0 && [dict exists $d0 0]} {
                lappend rr [list trim_leak_shift [leak_check [dict get $d0 0] [dict get $d0 $ua] $ua] V $r]
            }
            foreach x $rr {
                lassign $x q v u run
                lappend rows [list trim_mc [dict get $o -view] ${base}_mm $temp $vdd $run $seed [leak_q $q $ua] $v $u]
            }
            puts stderr [format "trim %s run %2d, %s uA: untrimmed %6.3f fC, code %4d, trimmed %6.3f fC; %d trim steps, %.0f ms per step, run %.1f s" \
                             $base $r $ua [dict get $qd trim_q_untrim] [dict get $qd trim_code] [dict get $qd trim_q_trim] \
                             $nsteps [expr {double($tsteps) / $nsteps}] [expr {$ms / 1000.0}]]
            runner::write_results [dict get $o -out] $rows
        }
    }
    runner::session_close $ch
    set total [expr {([clock milliseconds] - $tall) / 1000.0}]
    lappend rows [list trim_mc [dict get $o -view] ${base}_mm $temp $vdd all:$first $seed trim_time_part $total s]
    puts stderr [format "trim %s: runs %d..%d trimmed at %s uA in %.1f s (%.1f s per draw)" $base $first [expr {$first + $runs - 1}] \
                     [join $leaks " and "] $total [expr {$total / $runs}]]
    runner::write_results [dict get $o -out] $rows
}

# ---- parent: corners in parallel workers, merge, corner statistics, table, plots -----------------------------

proc ::trim::main {} {
    variable o
    set corners {}
    if {[dict get $o -corner] ne ""} {
        lappend corners [dict create corner [regsub {_mm$} [dict get $o -corner] {}] temp [dict get $o -temp] vdd [dict get $o -vdd]]
    } else {
        set corners [runner::corner_set [dict get $o -set]]
    }
    set out [dict get $o -out]
    if {$out eq ""} { set out [file join $runner::build results trim_mc.[dict get $o -view].tsv] }
    set part [file join $runner::build trim parts[::trim::vtag]]
    file mkdir $part
    if {[dict get $o -netlist] eq "" && ![dict get $o -merge]} {
        dict set o -netlist [runner::netlist [dict get [runner::bench_info trim_mc] schematic] [file join $runner::build netlist trim_mc[::trim::vtag]]]
    }
    if {![dict get $o -reuse]} { foreach c $corners {
        file delete -force [global_cache [dict get $c corner] [dict get $c temp] [dict get $c vdd] [dict get $o -target]]
    } }
    # the global code of each corner first, one worker a corner: the parts then start with it as an argument, so no
    # two processes find it at once or share its cache file
    if {[dict get $o -gcode] eq "" && ![dict get $o -merge]} {
        set queue {}
        foreach c $corners {
            if {[global_usable [global_cache [dict get $c corner] [dict get $c temp] [dict get $c vdd] [dict get $o -target]]]} continue
            set args [list -worker 1 -global 1 -corner [dict get $c corner] -temp [dict get $c temp] -vdd [dict get $c vdd] -out ""]
            foreach k {-seed -target -view -maxstep -netlist -leak} { lappend args $k [dict get $o $k] }
            lappend queue [list "" $args]
        }
        run_workers $queue
    }
    set queue {}
    set nrun [dict get $o -runs]
    set nsplit [expr {max(1, min([dict get $o -split], $nrun))}]
    # part p of every corner before part p+1, each part in its own run folder (worker r<first>)
    for {set p 0} {$p < $nsplit} {incr p} {
        set first [expr {$p * $nrun / $nsplit}]
        set count [expr {($p + 1) * $nrun / $nsplit - $first}]
        foreach c $corners {
            set f [file join $part [join [list [dict get $c corner] [dict get $c temp] [dict get $c vdd] r$first] _].tsv]
            if {![dict get $o -merge]} { file delete -force $f }
            set args [list -worker 1 -corner [dict get $c corner] -temp [dict get $c temp] -vdd [dict get $c vdd] -out $f \
                          -first $first -runs $count]
            foreach k {-seed -target -view -maxstep -netlist -leak} { lappend args $k [dict get $o $k] }
            set gG [list [dict get $o -gcode] [dict get $o -gain]]
            if {[dict get $o -gcode] eq "" && ![dict get $o -merge]} {
                set fh [open [global_cache [dict get $c corner] [dict get $c temp] [dict get $c vdd] [dict get $o -target]]]
                set gG [read $fh]; close $fh
            }
            lappend args -gcode [lindex $gG 0] -gain [lindex $gG 1]
            lappend queue [list $f $args]
        }
    }
    if {[dict get $o -merge]} {
        # no simulation: the corner parts already in build/trim/parts make the results, table and plots
        set files [lsort [glob -nocomplain -directory $part *.tsv]]
    } else {
        set files [run_workers $queue]
    }
    set rows {}
    foreach f $files {
        foreach r [runner::read_tsv $f] { lappend rows [lmap k $runner::columns {dict get $r $k}] }
    }
    set all [corner_figures $rows [lsearch -all [lrepeat $nrun x] x]]
    runner::write_results $out $all
    set table [file join $runner::build trim trim_table[::trim::vtag].md]
    derive::trim_table $all $table
    puts [string trim [read [set fh [open $table]]][close $fh]]
    if {![dict get $o -noplot]} {
        set pdir [dict get $o -plots]
        if {$pdir eq ""} { set pdir [file join $runner::build plots] }
        derive::trim_plots $all $pdir
    }
    puts "trim.tcl: [llength $all] rows -> $out"
}

# rows (runner's columns, lists) of every run -> the same rows and each corner's figures at each leakage (run "all"):
# a run's quantities q:leakL are taken per leakage, their figures named q:leakL again (rows with no leakage in
# their names, from before the leakage condition, make figures with none). runs: the run numbers every corner and
# leakage was given; a run with no row there enters the gated rows as missing (derive::trim_corner).
proc ::trim::corner_figures {rows {runs ""}} {
    set all $rows
    foreach c [lsort -unique [lmap r $rows {join [lrange $r 2 4] /}]] {
        set mine [lmap r $rows {expr {[join [lrange $r 2 4] /] eq $c ? $r : [continue]}}]
        set per [lmap r $mine {expr {[string match all* [lindex $r 5]] ? [continue] : [list [lindex $r 7] [lindex $r 8] [lindex $r 9] [lindex $r 5]]}}]
        set first [lindex $mine 0]
        dict for {tag rr} [derive::trim_by_leak $per] {
            foreach d [derive::trim_corner $rr $runs] {
                lassign $d q v u
                lappend all [list trim_mc [lindex $first 1] {*}[lrange $first 2 4] all [lindex $first 6] $q$tag $v $u]
            }
        }
    }
    return $all
}

# worker processes, at most -jobs at a time; queue: {outfile args} each. Returns the out files; raises on a failure.
proc ::trim::run_workers {queue} {
    variable o
    set running {}
    set errs {}
    set files {}
    set ::trim::wake 0
    while {[llength $queue] || [dict size $running]} {
        while {[llength $queue] && [dict size $running] < [dict get $o -jobs]} {
            lassign [lindex $queue 0] f args
            set queue [lrange $queue 1 end]
            set chn [open "|[list [info nameofexecutable] [info script] {*}$args] 2>@stderr" r]
            fconfigure $chn -blocking 0
            fileevent $chn readable [list ::trim::reap $chn]
            dict set running $chn $f
            if {$f ne ""} { lappend files $f }
        }
        vwait ::trim::wake
        foreach chn [dict keys $running] {
            if {[info exists ::trim::done($chn)]} {
                if {$::trim::done($chn) ne ""} { lappend errs $::trim::done($chn) }
                set running [dict remove $running $chn]
                unset ::trim::done($chn)
            }
        }
    }
    if {[llength $errs]} { runner::fail [lindex $errs 0] }
    return $files
}

proc ::trim::reap {chn} {
    read $chn
    if {![eof $chn]} return
    fconfigure $chn -blocking 1
    if {[catch {close $chn} msg]} {
        set ::trim::done($chn) [lindex [split [string trim $msg] \n] end]
        if {$::trim::done($chn) eq ""} { set ::trim::done($chn) "trim worker failed" }
    } else {
        set ::trim::done($chn) ""
    }
    set ::trim::wake 1
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] % 2} { puts stderr "usage: trim.tcl ?-set S | -corner C -temp T -vdd V? ?-runs N? ?-seed N? ?-jobs N? ?-target fC? ?-out FILE?"; exit 2 }
    foreach {k v} $argv {
        if {![dict exists $::trim::o $k]} { puts stderr "trim.tcl: unknown option $k"; exit 2 }
        dict set ::trim::o $k $v
    }
    if {[dict get $::trim::o -registry] ne ""} { set ::env(BEAMTRIM_BENCHES) [file normalize [dict get $::trim::o -registry]] }
    if {![info exists ::env(BEAMTRIM_BENCHES)]} {
        # until the lead merges sim/benches_trim.tsv into sim/benches.tsv
        if {[catch {runner::bench_info trim_mc}]} { set ::env(BEAMTRIM_BENCHES) [file join $runner::root sim benches_trim.tsv] }
    }
    if {[catch {
        if {[dict get $::trim::o -worker]} { ::trim::worker } else { ::trim::main }
    } msg]} {
        puts stderr "trim.tcl: $msg"
        exit 1
    }
}
