# Tests for analysis/enc_model.tcl.  Run: tclsh tests/test_enc_model.tcl
package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. analysis enc_model.tcl]

# -match expr: the expected value is a condition on $result.
proc ::tcltest::ExprMatch {expected actual} { uplevel #0 [list set result $actual]; uplevel #0 [list expr $expected] }
customMatch expr ::tcltest::ExprMatch

proc relerr {a b} { expr {abs($a-$b)/abs($b)} }

# Absolute analytic values for CR-RC, independent of the module's formulas.
set e2 [expr {exp(2.0)}]
set pi [expr {acos(-1.0)}]


test n1-A1 {CR-RC series factor = e^2/8} -body {
    relerr [dict get [enc_model::shaping_factors 1] A1] [expr {$e2/8}]
} -match expr -result {$result < 1e-6}
test n1-A3 {CR-RC parallel factor = e^2/8} -body {
    relerr [dict get [enc_model::shaping_factors 1] A3] [expr {$e2/8}]
} -match expr -result {$result < 1e-6}
test n1-A2 {CR-RC 1/f factor = e^2/(4 pi) (one-sided A_f/f)} -body {
    relerr [dict get [enc_model::shaping_factors 1] A2] [expr {$e2/(4*$pi)}]
} -match expr -result {$result < 1e-6}

foreach n {1 2 3 4} {
    foreach A {A1 A3} {
        test td-fd-$n-$A "time vs frequency domain $A, n=$n" -body {
            relerr [dict get [enc_model::shaping_factors $n -method time] $A] \
                   [dict get [enc_model::shaping_factors $n -method freq] $A]
        } -match expr -result {$result < 1e-3}
    }
    foreach A {A1 A2 A3} {
        test num-closed-$n-$A "numeric vs closed form $A, n=$n" -body {
            relerr [dict get [enc_model::shaping_factors $n] $A] \
                   [dict get [enc_model::closed_factors $n] $A]
        } -match expr -result {$result < 1e-3}
    }
}

test shaper-peak {time response peaks at 1 at t = tp} -body {
    set tp 8e-9
    set pk [enc_model::shaper_time 3 $tp $tp]
    set lo [enc_model::shaper_time 3 $tp [expr {0.99*$tp}]]
    set hi [enc_model::shaper_time 3 $tp [expr {1.01*$tp}]]
    expr {abs($pk-1.0) < 1e-12 && $lo < $pk && $hi < $pk}
} -result 1

test shaper-h-g {|H_sh|^2 = w^2 |G|^2} -body {
    set w 1.3e8
    relerr [enc_model::shaper_h 3 8e-9 $w] [expr {$w*$w*[enc_model::shaper_g 3 8e-9 $w]}]
} -match expr -result {$result < 1e-12}

# Flat PSDs on a log sweep, as ngspice .noise would produce.
proc logsweep {f1 f2 ppd} {
    set out {}
    set N [expr {int(round(log10($f2/$f1)*$ppd))}]
    for {set i 0} {$i <= $N} {incr i} { lappend out [expr {$f1*pow(10.0, double($i)/$ppd)}] }
    return $out
}
set freqs [logsweep 1e2 1e14 50]
set kB 1.380649e-23

test psd-series {enc_from_psd with flat e_n^2 == enc_series_white (1%)} -body {
    set en2 [expr {4*$kB*300*1.0/0.04}]
    relerr [enc_model::enc_from_psd 3 8e-9 5e-12 $freqs $en2 0.0] \
           [enc_model::enc_series_white 5e-12 0.04 1.0 8e-9 3 300]
} -match expr -result {$result < 0.01}

test psd-parallel {enc_from_psd with flat i_n^2 == enc_parallel (1%)} -body {
    set q 1.602176634e-19
    set in2 [expr {2*$q*1e-9 + 4*$kB*300/1e6}]
    relerr [enc_model::enc_from_psd 3 8e-9 5e-12 $freqs 0.0 $in2] \
           [enc_model::enc_parallel 1e-9 1e6 300 8e-9 3]
} -match expr -result {$result < 0.01}

test psd-flicker {enc_from_psd with A_f/f == enc_series_flicker (1%)} -body {
    set Af 1e-12
    set v {}
    foreach f [logsweep 1e-2 1e14 50] { lappend v [expr {$Af/$f}] }
    relerr [enc_model::enc_from_psd 3 8e-9 5e-12 [logsweep 1e-2 1e14 50] $v 0.0] \
           [enc_model::enc_series_flicker 5e-12 $Af 8e-9 3]
} -match expr -result {$result < 0.01}

test total-rss {enc_total is the quadrature sum} -body {
    set b [enc_model::enc_budget -Cin 5e-12 -gm 0.04 -tp 8e-9 -n 3 -Af 1e-12 -Ileak 1e-9 -Rf 1e6]
    relerr [enc_model::enc_total -Cin 5e-12 -gm 0.04 -tp 8e-9 -n 3 -Af 1e-12 -Ileak 1e-9 -Rf 1e6] \
        [expr {sqrt([dict get $b series_white]**2+[dict get $b flicker]**2+[dict get $b parallel]**2)}]
} -match expr -result {$result < 1e-12}

foreach kind {series parallel} {
    foreach n {2 3 4} {
        test rice-closed-$kind-$n "numeric Rice rate vs closed form, $kind n=$n" -body {
            relerr [enc_model::rice_rate $n 8e-9 $kind] [enc_model::rice_rate_closed $n 8e-9 $kind]
        } -match expr -result {$result < 1e-3}
        test rice-inv-$kind-$n "rice_peaking(rice_rate(tp)) == tp, $kind n=$n" -body {
            relerr [enc_model::rice_peaking $n [enc_model::rice_rate $n 8e-9 $kind] $kind] 8e-9
        } -match expr -result {$result < 1e-9}
    }
}
test rice-parallel-n1 {parallel white, n=1} -body {
    relerr [enc_model::rice_rate 1 8e-9 parallel] [enc_model::rice_rate_closed 1 8e-9 parallel]
} -match expr -result {$result < 1e-3}
test rice-series-n1 {series white through CR-RC has no finite Rice rate} -body {
    enc_model::rice_rate 1 8e-9 series
} -returnCodes error -match glob -result {*diverges*}

test sanity-figure {Cin=5pF gm=40mS gamma=1 T=300K tp=8ns n=3: series ENC order of magnitude} -body {
    set enc [enc_model::enc_series_white 5e-12 0.04 1.0 8e-9 3 300]
    puts "  series white ENC (5pF, 40mS, gamma=1, 300K, tp=8ns, n=3) = [format %.1f $enc] e- rms"
    expr {$enc > 100 && $enc < 1000}
} -result 1

cleanupTests
