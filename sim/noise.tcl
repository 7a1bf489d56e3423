# Noise helpers of Beam-Trim (issue 4): Rice inversion for a CR-RC^n shaper with the channel's fitted noise mix,
# erfc fit of S-curves, and the gnuplot PNGs. Pure Tcl (plots call gnuplot).
#
# Rice formula (derivation in doc/noise.md). For stationary Gaussian noise with one-sided PSD S(f), the mean rate of
# upward crossings of its mean is   nu = sqrt( int f^2 S(f) df / int S(f) df ).
# The channel's noise is represented at its input by a voltage in series with the detector capacitance C
# (ew + ef/f, V^2/Hz) and a current into the input (iw + if/f, A^2/Hz), the sizes the transient benches fit to
# .noise. Through a CR-RC^n shaper (n equal poles, tau = tp/n) the input current reaches the output through
# |G|^2 ~ 1/(1+(w tau)^2)^(n+1), so
#   S_out(f) ~ [ (w C)^2 (ew + ef/f) + iw + if/f ] / (1 + (w tau)^2)^(n+1),   w = 2 pi f,
# and nu(tp) follows (times (f/fhp)^2/(1+(f/fhp)^2) when the record is high-passed at fhp before counting); it falls monotonically with tp, so the measured rate is inverted by bisection.
# Pure series white noise gives the closed form nu = n/(2 pi tp) sqrt(3/(2n-3)) (0.477/tp for n = 3), pure
# parallel white nu = n/(2 pi tp) sqrt(1/(2n-1)); analysis/enc_model.tcl has both (rice_rate_closed).
package require Tcl 8.6
namespace eval ::noise {
    variable pi [expr {acos(-1.0)}]
}

proc ::noise::rice_rate {tp ew ef iw if {n 3} {C 5e-12} {fhp 0}} {
    variable pi
    set tau [expr {double($tp) / $n}]
    set lo [expr {log(1e3)}]; set hi [expr {log(1e11)}]
    set N 2001
    set h [expr {($hi - $lo) / ($N - 1)}]
    set s0 0.0; set s2 0.0
    for {set i 0} {$i < $N} {incr i} {
        set f [expr {exp($lo + $i * $h)}]
        set w [expr {2 * $pi * $f}]
        set s [expr {(($w * $C) ** 2 * ($ew + $ef / $f) + $iw + $if / $f) / (1.0 + ($w * $tau) ** 2) ** ($n + 1)}]
        # the counting node's first-order high-pass at fhp (0: none)
        if {$fhp > 0} { set s [expr {$s * ($f / $fhp) ** 2 / (1.0 + ($f / $fhp) ** 2)}] }
        set k [expr {($i == 0 || $i == $N - 1) ? 0.5 : 1.0}]
        # d f = f d ln f
        set s0 [expr {$s0 + $k * $s * $f}]
        set s2 [expr {$s2 + $k * $s * $f ** 3}]
    }
    return [expr {sqrt($s2 / $s0)}]
}

# peaking time whose CR-RC^n output noise crosses at the given rate
proc ::noise::rice_tp {rate ew ef iw if {n 3} {C 5e-12} {fhp 0}} {
    set a 0.2e-9; set b 100e-9
    if {[rice_rate $a $ew $ef $iw $if $n $C $fhp] < $rate || [rice_rate $b $ew $ef $iw $if $n $C $fhp] > $rate} {
        error "rice_tp: rate $rate Hz outside the range of 0.2..100 ns"
    }
    for {set i 0} {$i < 80} {incr i} {
        set m [expr {sqrt($a * $b)}]
        if {[rice_rate $m $ew $ef $iw $if $n $C $fhp] > $rate} { set a $m } else { set b $m }
    }
    return [expr {sqrt($a * $b)}]
}

# Record sizing of the transient-noise benches: each record must be long enough that 3 sigma of its own statistical
# error fits inside the spec limit of the figure it measures. trnoise_static: the rms error trn_stat_sigma (%, from
# the .noise spectrum and the record length); rice_crossings: the count's error 1/sqrt(N) at the crossings the record
# was sized for (rice_nexp, from the .noise rate), which is also the peaking time's relative error (tp ~ 1/nu).
# rows: {corner quantity value} triples; limits: dict spec row -> limit (%).
# Returns {corner quantity three_sigma limit verdict} per figure, verdict ok or short.
proc ::noise::record_sizing {rows limits} {
    set out {}
    foreach r $rows {
        lassign $r corner q v
        if {$q eq "trn_stat_sigma"} {
            set s3 [expr {3.0 * $v}]; set lim [dict get $limits trnoise_agreement]
        } elseif {[string match rice_nexp:* $q]} {
            set s3 [expr {300.0 / sqrt($v)}]; set lim [dict get $limits rice_peaking_error]
        } else continue
        lappend out [list $corner $q $s3 $lim [expr {$s3 <= $lim ? "ok" : "short"}]]
    }
    return $out
}

# --- plots --------------------------------------------------------------------------------------------------

proc ::noise::gnuplot {script} {
    set f [open "|gnuplot 2>@1" w]
    puts $f $script
    close $f
}

# results rows (dicts from runner::read_tsv) of one corner -> noise spectrum with the group contributions
proc ::noise::plot_spectrum {rows png {title ""}} {
    set f {}; set s [dict create]
    foreach r $rows {
        set q [dict get $r quantity]
        if {[regexp {^nspec_f:(\d+)$} $q -> k]} { dict set f $k [dict get $r value] }
        if {[regexp {^nspec:([a-z_]+):(\d+)$} $q -> g k]} { dict set s $g $k [dict get $r value] }
    }
    set dat [file rootname $png].dat
    set groups [dict keys $s]
    set fh [open $dat w]
    puts $fh "# f [join $groups { }]  (V/sqrt(Hz) at v(ap)-v(an))"
    foreach k [lsort -integer [dict keys $f]] {
        set line [dict get $f $k]
        foreach g $groups { append line " " [expr {sqrt(max(0.0, [dict get $s $g $k]))}] }
        puts $fh $line
    }
    close $fh
    set plots {}
    set i 2
    foreach g $groups { lappend plots "'$dat' u 1:$i w l lw [expr {$g eq "total" ? 3 : 1.5}] dt [expr {1 + ($i / 8)}] t '[string map {_ { }} $g]'"; incr i }
    gnuplot "set term pngcairo size 1000,650\nset output '$png'\nset logscale xy\nset grid\nset key outside right\nset xlabel 'f (Hz)'\nset ylabel 'V/sqrt(Hz) at the discriminator input'\nset title '$title'\nset yrange \[1e-10:*\]\nplot [join $plots ,]"
}

# ENC against measured peaking time, per corner: list of {corner {tp enc ...}}
proc ::noise::plot_enc_tp {series png} {
    set plots {}
    foreach {name pts} $series {
        set dat [file rootname $png].$name.dat
        set fh [open $dat w]
        foreach {tp e} $pts { puts $fh "$tp $e" }
        close $fh
        lappend plots "'$dat' u 1:2 w lp pt 7 t '$name'"
    }
    gnuplot "set term pngcairo size 800,550\nset output '$png'\nset grid\nset xlabel 'measured peaking time (ns), codes 0..7'\nset ylabel 'ENC (e- rms), 5 pF, 2 uA, 50 kOhm'\nset yrange \[0:*\]\nplot [join $plots ,], 1000 w l dt 2 t 'limit'"
}

# tclsh sim/noise.tcl plots : PNGs from build/results/enc_noise.schematic.tsv into build/plots/
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]] && [lindex $argv 0] eq "plots"} {
    source [file join [file dirname [info script]] runner.tcl]
    set res [file join $runner::build results enc_noise.schematic.tsv]
    set dir [file join $runner::build plots]
    file mkdir $dir
    set by [dict create]
    foreach r [runner::read_tsv $res] { dict lappend by [dict get $r corner]/[dict get $r temp]/[dict get $r vdd] $r }
    set series {}
    dict for {c rows} $by {
        set tag [string map {/ _} $c]
        ::noise::plot_spectrum $rows [file join $dir noise_spectrum_$tag.png] "$c: code 4, 2 uA, 50 kOhm"
        set tp {}; set enc {}
        foreach r $rows {
            if {[regexp {^tp_meas:leak2:rf0:code(\d)$} [dict get $r quantity] -> k]} { dict set tp $k [dict get $r value] }
            if {[regexp {^enc_vs_code:code(\d)$} [dict get $r quantity] -> k]} { dict set enc $k [dict get $r value] }
        }
        set pts {}
        foreach k [lsort -integer [dict keys $enc]] { lappend pts [dict get $tp $k] [dict get $enc $k] }
        lappend series $tag $pts
    }
    ::noise::plot_enc_tp $series [file join $dir enc_vs_peaking.png]
    puts "noise plots -> $dir"
}

# --- S-curves -----------------------------------------------------------------------------------------------
package require math::special
package require math::statistics

proc ::noise::hit_model {th mu sig} { expr {0.5 * (1.0 - [::math::special::erf [expr {($th - $mu) / (sqrt(2.0) * $sig)}]])} }

# threshold scan of a list of peak amplitudes: thresholds on a grid over +-3 sigma, hit fraction = share of peaks
# above the threshold; returns {thresholds fractions}
proc ::noise::scan {peaks {npts 25}} {
    set mu [::math::statistics::mean $peaks]
    set sd [::math::statistics::stdev $peaks]
    set th {}; set hf {}
    for {set i 0} {$i < $npts} {incr i} {
        set t [expr {$mu - 3 * $sd + 6.0 * $sd * $i / ($npts - 1)}]
        set n 0
        foreach p $peaks { if {$p > $t} { incr n } }
        lappend th $t; lappend hf [expr {double($n) / [llength $peaks]}]
    }
    return [list $th $hf]
}

# least-squares fit of 0.5 erfc((t - mu)/(sqrt2 sigma)) to a scan; Gauss-Newton from the moments -> {mu sigma}
proc ::noise::erfc_fit {th hf mu0 sig0} {
    set mu $mu0; set sig $sig0
    for {set it 0} {$it < 50} {incr it} {
        set a11 0.0; set a12 0.0; set a22 0.0; set b1 0.0; set b2 0.0
        foreach t $th h $hf {
            set z [expr {($t - $mu) / $sig}]
            set g [expr {exp(-0.5 * $z * $z) / sqrt(2 * acos(-1.0))}]
            set r [expr {$h - [hit_model $t $mu $sig]}]
            # d model / d mu = g/sig, d model / d sig = g z/sig
            set j1 [expr {$g / $sig}]; set j2 [expr {$g * $z / $sig}]
            set a11 [expr {$a11 + $j1 * $j1}]; set a12 [expr {$a12 + $j1 * $j2}]; set a22 [expr {$a22 + $j2 * $j2}]
            set b1 [expr {$b1 + $j1 * $r}]; set b2 [expr {$b2 + $j2 * $r}]
        }
        set det [expr {$a11 * $a22 - $a12 * $a12}]
        if {$det == 0} break
        set dmu [expr {($a22 * $b1 - $a12 * $b2) / $det}]
        set dsig [expr {($a11 * $b2 - $a12 * $b1) / $det}]
        set mu [expr {$mu + $dmu}]; set sig [expr {max(0.2 * $sig, $sig + $dsig)}]
        if {abs($dmu) < 1e-9 * abs($sig) && abs($dsig) < 1e-9 * $sig} break
    }
    return [list $mu $sig]
}

# rows {quantity value ...} of the scurve bench -> dict q -> {charge_fC peaks th hf mu sigma}
proc ::noise::scurves {rows} {
    set pk [dict create]; set qq [dict create]
    foreach r $rows {
        lassign $r q v
        if {[regexp {^sc_peak:q([0-9.]+):(\d+)$} $q -> c k]} { dict lappend pk $c $v }
        if {[regexp {^sc_q:q([0-9.]+)$} $q -> c]} { dict set qq $c $v }
    }
    set out [dict create]
    dict for {c peaks} $pk {
        lassign [scan $peaks] th hf
        lassign [erfc_fit $th $hf [::math::statistics::mean $peaks] [::math::statistics::stdev $peaks]] mu sig
        dict set out $c [dict create charge [dict get $qq $c] peaks $peaks th $th hf $hf mu $mu sigma $sig]
    }
    return $out
}

proc ::noise::plot_scurves {sc png} {
    set plots {}
    set lc 0
    dict for {c d} $sc {
        incr lc
        set dat [file rootname $png].q$c.dat
        set fh [open $dat w]
        foreach t [dict get $d th] h [dict get $d hf] { puts $fh "$t $h" }
        close $fh
        set mu [dict get $d mu]; set s [dict get $d sigma]
        lappend plots "'$dat' u 1:2 w p pt 7 lc $lc t '[dict get $d charge] fC (measured charge)'" \
            "0.5*erfc((x-$mu)/(sqrt(2)*$s)) w l lw 2 lc $lc t sprintf('fit: median %.1f mV, width %.2f mV', $mu, $s)"
    }
    gnuplot "set term pngcairo size 900,550\nset output '$png'\nset grid\nset xlabel 'threshold above baseline (mV)'\nset ylabel 'hit fraction'\nset yrange \[-0.05:1.05\]\nset key bottom left\nplot [join $plots ,]"
}
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]] && [lindex $argv 0] eq "plots"} {
    set f [file join $runner::build results scurve_noise.schematic.tsv]
    if {[file exists $f]} {
        set rows [lmap r [runner::read_tsv $f] {list [dict get $r quantity] [dict get $r value]}]
        ::noise::plot_scurves [::noise::scurves $rows] [file join $dir scurves.png]
        puts "s-curves -> $dir/scurves.png"
    }
}
