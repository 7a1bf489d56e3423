# Verilog-A model of the channel (views/channel.va, issue 9).
#
# 1. Build: it compiles with OpenVAF and ngspice loads it; an uncompilable model and a non-OSDI file are refused.
# 2. Sources: the measured parameters in channel.va are what views/va_params.tcl derives from the transistor-level
#    figures at tt/27/1.80 now (relative 1e-4; the ENC parameters only when build/results/enc_noise is current,
#    since the ENC bench is too long for this test). A schematic change therefore fails here until
#    `tclsh views/va_params.tcl` is run and channel.va committed.
# 3. Model against transistor level, tt/27/1.80: the SAME benches (tb_charge_response, tb_peaking_codes,
#    tb_time_walk and views/tb_threshold.sch) run on the transistor channel and on the model twin that
#    views/va_params.tcl writes (the channel instance netlisted as the OSDI device); the runner and sim/derive.tcl
#    reduce both. Tolerances:
#      gain (Rf 50 kOhm, 0 uA) and gain with Rf 25 kOhm                       3 %
#      peak for a nominal 2 fC step, each of the 8 codes (gain per code)       3 %
#      peaking time, each of the 8 codes                                       2 %
#      time walk 1.2..11 fC at a 1 fC threshold                                0.25 ns
#      threshold per DAC code, Q(k) = (trip - v(ap)-v(an) at k LSB) / gain, AP and AN, k = 0..255:
#                                                                 max(0.1 fC, 3 %)
#    The table goes to build/views/va_compare.tsv (the datasheet shows it).
# 4. Planted faults (tests/cases/va_fault_*.dict): the model twin run with parameters scaled must fail the
#    comparison on the figures named as failing there and still pass those named as passing.
# 5. The model's own bench (xschem/benches/tb_va_model.sch, internal nodes, .noise): gain per code and Rf, peaking
#    time per code, threshold shift per uA, ENC per code against the closed form, supply, a discriminator that fires
#    above a 1 fC threshold and not below; the bench's model parameters are channel.va's (netlisted from it).
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set tclsh [info nameofexecutable]
source [file join $root views va_params.tcl]
set t_start [clock milliseconds]

set dir [file join $root build tests va_model]
file delete -force $dir
file mkdir $dir

set va [vap::va_params]
proc rel {a b} { expr {abs($a - $b) / abs($b)} }

# --- 1. build ------------------------------------------------------------------------------------------------
test compile-load {the model compiles with OpenVAF and ngspice loads it (op supply current = idd + 10 uA IREF)} -body {
    lassign [build_va::build 1] out idd
    list [file exists $out] [expr {abs($idd - [dict get $va idd] * 1e3 - 0.01) < 0.005}]
} -result {1 1}

test compile-refused {a model with a syntax error is refused with one line naming openvaf} -body {
    set bad [file join $dir bad.va]
    set fh [open $build_va::va r]; set text [read $fh]; close $fh
    set fh [open $bad w]; puts -nonewline $fh [string map {"I(z3) <+" "I(z3) <+ <+"} $text]; close $fh
    list [catch {build_va::compile 1 $bad [file join $dir bad.osdi]} msg] [string match "openvaf failed on bad.va*" $msg]
} -result {1 1}

test load-refused {a file that is not an OSDI library is refused by the load check} -body {
    set junk [file join $dir junk.osdi]
    set fh [open $junk w]; puts $fh "not a library"; close $fh
    list [catch {build_va::load_check $junk} msg] [string match "ngspice did not load junk.osdi*" $msg]
} -result {1 1}

# --- transistor and model figures -----------------------------------------------------------------------------
set benches {charge_response peaking_codes time_walk va_threshold}
set t0 [clock milliseconds]
set tr [vap::tt_results [concat $benches supply_op]]
set t_tr [expr {([clock milliseconds] - $t0) / 1000.0}]
set t0 [clock milliseconds]
set md [vap::tt_results $benches va]
set t_md [expr {([clock milliseconds] - $t0) / 1000.0}]
puts [format "  transistor figures %.0f s (0 when current), model twins %.0f s" $t_tr $t_md]

# --- 2. sources of the parameters -----------------------------------------------------------------------------
# the ENC fit needs the bench's full form at tt (all 8 codes), which make sim does not run: run it here when no
# current figures are at hand
set t0 [clock milliseconds]
dict set tr enc_noise [dict get [vap::tt_results enc_noise] enc_noise]
puts [format "  ENC bench, full form at tt: %.0f s (0 when current)" [expr {([clock milliseconds] - $t0) / 1000.0}]]

proc param_diffs {keys} {
    global tr va
    set d [vap::derive $tr]
    set bad {}
    foreach k $keys {
        set want [lindex [dict get $d $k] 0]
        set have [dict get $va $k]
        if {abs($have - $want) > 1e-4 * max(abs($want), 1e-12)} { lappend bad "$k: channel.va $have, results give $want" }
    }
    return $bad
}
test params-measured {channel.va's gain, gain per code, Rf 25 k ratio, peaking times, injection capacitor, threshold
    coefficients, rest and trip levels, supply current are the transistor-level figures now (tclsh views/va_params.tcl)} -body {
    param_diffs {gain gr0 gr1 gr2 gr3 gr4 gr5 gr6 gr7 g25_ratio tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 cinj kth_ap kth_an vcm vrest voff idd}
} -result {}

test params-enc {channel.va's ENC parameters are the fit to the ENC bench's figures now} -body {
    param_diffs {enc_e frac_1f frac_par}
} -result {}

# --- 3. model against transistor level ------------------------------------------------------------------------
# Q(k) in fC for side ap/an and code k from a view's figures
proc thr_q {f side k} {
    set d [dict get $f va_threshold thr_d:[expr {$k == 0 ? "ap" : $side}]:k$k]
    expr {([dict get $f va_threshold thr_vtrip] - $d) / [dict get $f charge_response gain:leak0]}
}
# rows {figure transistor model diff tol pass}
proc compare {t m} {
    set rows {}
    foreach {fig bench q} {gain charge_response gain:leak0 gain_rf25k charge_response gain_rf25k:leak0} {
        set a [dict get $t $bench $q]; set b [dict get $m $bench $q]
        lappend rows [list $fig $a $b [format %+.2f%% [expr {($b - $a) / $a * 100}]] 3% [expr {[rel $b $a] <= 0.03}]]
    }
    for {set c 0} {$c < 8} {incr c} {
        set a [dict get $t peaking_codes peak_2fc:code$c]; set b [dict get $m peaking_codes peak_2fc:code$c]
        lappend rows [list peak_2fc:code$c $a $b [format %+.2f%% [expr {($b - $a) / $a * 100}]] 3% [expr {[rel $b $a] <= 0.03}]]
        set a [dict get $t peaking_codes peaking_time:code$c]; set b [dict get $m peaking_codes peaking_time:code$c]
        lappend rows [list peaking_time:code$c $a $b [format %+.2f%% [expr {($b - $a) / $a * 100}]] 2% [expr {[rel $b $a] <= 0.02}]]
    }
    set a [dict get $t time_walk time_walk]; set b [dict get $m time_walk time_walk]
    lappend rows [list time_walk $a $b [format "%+.3f ns" [expr {$b - $a}]] "0.25 ns" [expr {abs($b - $a) <= 0.25}]]
    foreach side {ap an} {
        foreach k {0 16 64 128 255} {
            if {$side eq "an" && $k == 0} continue
            set a [thr_q $t $side $k]; set b [thr_q $m $side $k]
            set tol [expr {max(0.1, 0.03 * abs($a))}]
            lappend rows [list threshold:$side:k$k $a $b [format "%+.3f fC" [expr {$b - $a}]] [format "%.2f fC" $tol] [expr {abs($b - $a) <= $tol}]]
        }
    }
    return $rows
}
proc failing {rows} { lmap r $rows { expr {[lindex $r end] ? [continue] : [lindex $r 0]} } }

set cmp [compare $tr $md]
set fh [open [file join $root build views va_compare.tsv] w]
puts $fh [join {figure transistor model diff tol pass} \t]
foreach r $cmp { puts $fh [join $r \t] }
close $fh
foreach r $cmp { puts [format "  %-22s transistor %-10.4g model %-10.4g %-10s tol %s" {*}[lrange $r 0 4]] }

test model-vs-transistor {the model reproduces the transistor-level channel at tt/27/1.80 on gain, gain per code,
    peaking time per code, time walk and threshold per DAC code within the stated tolerances} -body {
    failing $cmp
} -result {}

# --- 4. planted faults ----------------------------------------------------------------------------------------
foreach f [lsort [glob -directory [file join $root tests cases] va_fault_*.dict]] {
    set fh [open $f r]; set fault [join [lmap l [split [read $fh] \n] {expr {[string match #* $l] ? [continue] : $l}}] \n]; close $fh
    test [file rootname [file tail $f]] "planted fault [file tail $f]: the comparison fails on the figures named there, not on the others named" -body {
        set params {}
        dict for {p s} [dict get $fault scale] { lappend params vamodel_$p [expr {[dict get $va $p] * $s}] }
        set bad $md
        dict for {b figs} [vap::tt_results [dict get $fault benches] va $params _fault] { dict set bad $b $figs }
        set got [failing [compare $tr $bad]]
        set miss [lmap x [dict get $fault fails] {expr {$x in $got ? [continue] : $x}}]
        set extra [lmap x [dict get $fault passes] {expr {$x in $got ? $x : [continue]}}]
        expr {![llength $miss] && ![llength $extra] ? "ok" : "not failing: {$miss}; failing but should pass: {$extra}"}
    } -result ok
}

# --- 5. the model's own bench ------------------------------------------------------------------------------------
set registry [file join $dir benches_va.tsv]
set fh [open $registry w]
puts $fh [join {bench schematic quantities runs_ci runs_full set_ci set_full mismatch} \t]
puts $fh [join {va_model xschem/benches/tb_va_model.sch
    supply_current,thr_shift_ap,thr_shift_an,gain,peaking_time,enc,disc_fired,walk_delay,time_walk 1 1 ci ci no} \t]
close $fh
set own [dict create]
exec $tclsh [file join $root sim run.tcl] -registry $registry -bench va_model -corner tt -temp 27 -vdd 1.80 \
    -out [file join $dir va_model.tsv] >@stdout 2>@stderr
foreach r [runner::read_results [file join $dir va_model.tsv]] { dict set own [dict get $r quantity] [dict get $r value] }

test bench-params {tb_va_model's netlist declares every channel.va parameter at its default (no copy in the bench)} -body {
    set fh [open [file join $root build netlist va_model tb_va_model.spice] r]; set text [read $fh]; close $fh
    set bad {}
    dict for {k v} $va {
        if {![regexp "vamodel_$k=(\\S+)" $text -> got] || abs($got - $v) > 1e-9 * max(abs($v), 1e-30)} { lappend bad $k }
    }
    set bad
} -result {}

test own-gain-peaking {own bench: gain per code = gain x gr<code> (3 %), Rf 25 kOhm x g25_ratio (3 %), peaking per code (5 %)} -body {
    set bad {}
    for {set c 0} {$c < 8} {incr c} {
        set g [expr {[dict get $va gain] * [dict get $va gr$c] * 1e3}]
        if {[rel [dict get $own gain:rf0:code$c] $g] > 0.03} { lappend bad "gain code $c" }
        if {[rel [dict get $own gain:rf1:code$c] [expr {$g * [dict get $va g25_ratio]}]] > 0.03} { lappend bad "gain rf25 code $c" }
        if {[rel [dict get $own peaking_time:rf0:code$c] [expr {[dict get $va tp$c] * 1e9}]] > 0.05} { lappend bad "peaking code $c" }
    }
    set bad
} -result {}

test own-threshold-supply {own bench: threshold shift +kth_ap / -kth_an mV per uA (3 %); supply idd + 10 uA (1 %)} -body {
    list [expr {[rel [dict get $own thr_shift_ap] [dict get $va kth_ap]] <= 0.03}] \
         [expr {[rel [dict get $own thr_shift_an] [expr {-[dict get $va kth_an]}]] <= 0.03}] \
         [expr {[rel [dict get $own supply_current] [expr {[dict get $va idd] * 1e3 + 0.01}]] <= 0.01}]
} -result {1 1 1}

# ENC(tp)^2 = enc_e^2 [(1 - f1 - fp) tp_enc/tp + f1 + fp tp/tp_enc]
test own-enc {own bench: ENC per code within 3 % of the closed form from enc_e, frac_1f, frac_par} -body {
    set bad {}
    set f1 [dict get $va frac_1f]; set fp [dict get $va frac_par]
    for {set c 0} {$c < 8} {incr c} {
        set r [expr {[dict get $va tp_enc] / [dict get $va tp$c]}]
        set e [expr {[dict get $va enc_e] * sqrt((1 - $f1 - $fp) * $r + $f1 + $fp / $r)}]
        if {[rel [dict get $own enc:code$c] $e] > 0.03} { lappend bad "code $c: [dict get $own enc:code$c] against $e" }
    }
    set bad
} -result {}

test own-discriminator {own bench, 1 fC threshold: 0.9 fC does not fire, 1.2 fC fires, delay falls with charge} -body {
    set delays [lmap q {1.2 1.5 2 3 5 8 11} { dict get $own walk_delay:q$q }]
    list [dict get $own disc_fired:q0.9] [dict get $own disc_fired:q1.2] [expr {$delays eq [lsort -real -decreasing $delays]}]
} -result {0 1 1}

puts [format "test_va_model: %.1f s" [expr {([clock milliseconds] - $t_start) / 1000.0}]]
cleanupTests
