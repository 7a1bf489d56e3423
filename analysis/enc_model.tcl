# enc_model.tcl -- noise theory for a charge-sensitive front end followed by
# a CR-RC^n shaper.  Pure Tcl, SI units throughout.
#
# ---------------------------------------------------------------------------
# Conventions (read this before comparing with other sources)
# ---------------------------------------------------------------------------
# * All PSDs are ONE-SIDED (defined for f >= 0, integrated over 0..inf), the
#   same convention as ngspice `.noise` (V/sqrt(Hz) spectra).
#     e_n^2  series white voltage PSD          [V^2/Hz]
#     A_f/f  series 1/f voltage PSD, A_f in    [V^2]
#     i_n^2  parallel white current PSD        [A^2/Hz]
# * Signal: a charge Q arrives as a delta of current at the input node.  The
#   preamplifier integrates it to a step, the CR-RC^n shaper (tau = tp/n)
#   turns the step into
#       g(t) = K (t/tau)^n exp(-t/tau),  K = (e/n)^n,
#   i.e. peak exactly 1 per unit of input charge, reached at t = n tau = tp.
#   G(s) = K n! tau / (1 + s tau)^(n+1) is the transfer from input current to
#   output; the shaper alone (step in -> g out) is H_sh(s) = s G(s).
# * ENC = (rms output noise, integrated over the one-sided PSD 0..inf)
#         / (output peak per unit charge)   -> in coulomb, /q for electrons.
#
#   ENC^2 [C^2] = A1 e_n^2 C_in^2 / tp + A2 2 pi A_f C_in^2 + A3 i_n^2 tp
#
# Derivation of the shaping factors.  Series voltage noise e_n in front of
# C_in is equivalent to a current j w C_in e_n at the input node, parallel
# noise is already a current there.  With one-sided PSDs and Parseval
# (int_{-inf}^{inf} |G|^2 df = int g^2 dt):
#   var_parallel = i_n^2 int_0^inf |G|^2 df           = i_n^2/2 int g^2 dt
#   var_series   = e_n^2 C^2 int_0^inf w^2 |G|^2 df   = e_n^2 C^2/2 int g'^2 dt
#   var_1/f      = A_f C^2 int_0^inf w^2 |G|^2 / f df = A_f C^2 4pi^2 int f|G|^2 df
# hence
#   A1 = tp/2 int_0^inf g'(t)^2 dt   = tp   int_0^inf w^2 |G|^2 df
#   A3 = 1/(2 tp) int_0^inf g(t)^2 dt = 1/tp int_0^inf |G|^2 df
#   A2 = 2 pi int_0^inf f |G(f)|^2 df
# Closed forms (u = w tau, int_0^inf u^a/(1+u^2)^m du = B((a+1)/2, m-(a+1)/2)/2):
#   A1 = n K^2 (n!)^2 / (4 pi) * B(3/2, n-1/2)
#   A3 = K^2 (n!)^2 / (4 pi n) * B(1/2, n+1/2)  = K^2 (2n)! / (n 2^(2n+2))
#   A2 = K^2 (n!)^2 / (4 pi n)
# n=1: A1 = A3 = e^2/8 = 0.9236, A2 = e^2/(4 pi) = 0.5880, consistent with
# Spieler's one-sided form ENC^2 = (e^2/8)(... + 4 A_f C^2 + ...).  Sources
# that quote A2(CR-RC) = e^2/(2 pi) = 1.18 use a different 1/f coefficient
# convention (factor 2); do not mix them.
#
# The code evaluates all factors by numerical integration (time domain for
# A1, A3; frequency domain for everything, selectable) -- the closed forms
# live in closed_factors only so the tests have an independent reference.
# ---------------------------------------------------------------------------

package require Tcl 8.6
package provide enc_model 1.0

namespace eval ::enc_model {
    variable q  1.602176634e-19   ;# C (exact, SI 2019)
    variable kB 1.380649e-23      ;# J/K (exact, SI 2019)
    variable pi [expr {acos(-1.0)}]
    variable cache [dict create]
    namespace export shaper_time shaper_h shaper_g shaping_factors \
        closed_factors enc_series_white enc_series_flicker enc_parallel \
        enc_total enc_budget enc_from_psd rice_rate rice_rate_closed \
        rice_peaking
}

# K = (e/n)^n makes the peak exactly one; computed, not tabulated, so any n works.
proc ::enc_model::Knorm {n} {
    return [expr {pow(exp(1.0)/$n, $n)}]
}

proc ::enc_model::fact {n} {
    set f 1.0
    for {set i 2} {$i <= $n} {incr i} { set f [expr {$f*$i}] }
    return $f
}

proc ::enc_model::CheckN {n} {
    if {![string is integer -strict $n] || $n < 1} {
        return -code error "shaper order n must be an integer >= 1, got '$n'"
    }
}

# Output for a unit input charge (peak 1 at t = tp).
proc ::enc_model::shaper_time {n tp t} {
    CheckN $n
    if {$t <= 0} { return 0.0 }
    set tau [expr {double($tp)/$n}]
    set x [expr {$t/$tau}]
    return [expr {[Knorm $n]*pow($x,$n)*exp(-$x)}]
}

# |H_sh(jw)|^2 of the shaper alone (dimensionless): the filter that turns a
# unit step (preamp output) into a pulse of peak 1.  This is what an ngspice
# AC/noise run of the shaper block, normalised to the pulse peak, sees.
proc ::enc_model::shaper_h {n tp w} {
    CheckN $n
    set tau [expr {double($tp)/$n}]
    set K [Knorm $n]
    set nf [fact $n]
    set u2 [expr {($w*$tau)**2}]
    return [expr {($K*$nf)**2 * $u2 / (1.0+$u2)**($n+1)}]
}

# |G(jw)|^2 [s^2]: input current -> output, = |H_sh|^2 / w^2.
proc ::enc_model::shaper_g {n tp w} {
    CheckN $n
    set tau [expr {double($tp)/$n}]
    set K [Knorm $n]
    set nf [fact $n]
    return [expr {($K*$nf*$tau)**2 / (1.0+($w*$tau)**2)**($n+1)}]
}

# Composite Simpson over uniformly spaced samples (odd count).
proc ::enc_model::Simpson {ys h} {
    set N [llength $ys]
    if {$N % 2 == 0} { return -code error "Simpson needs an odd sample count" }
    set s [expr {[lindex $ys 0] + [lindex $ys end]}]
    for {set i 1} {$i < $N-1} {incr i} {
        set s [expr {$s + (($i % 2) ? 4.0 : 2.0)*[lindex $ys $i]}]
    }
    return [expr {$s*$h/3.0}]
}

# Time-domain integrals in x = t/tau.  The pulse dies like x^2n e^-2x, so
# 40+10n tau is far beyond double precision relevance; 4000 Simpson panels
# then give ~1e-12 relative error.
proc ::enc_model::TimeFactors {n} {
    set K [Knorm $n]
    set xmax [expr {40.0 + 10.0*$n}]
    set N 4001
    set h [expr {$xmax/($N-1)}]
    set g2 {}; set d2 {}
    for {set i 0} {$i < $N} {incr i} {
        set x [expr {$i*$h}]
        set e [expr {exp(-$x)}]
        # g(x) and dg/dx; dg/dt = (dg/dx)/tau
        lappend g2 [expr {($K*pow($x,$n)*$e)**2}]
        if {$n == 1} {
            set dg [expr {$K*(1.0-$x)*$e}]
        } else {
            set dg [expr {$K*pow($x,$n-1)*($n-$x)*$e}]
        }
        lappend d2 [expr {$dg*$dg}]
    }
    set Ig2 [Simpson $g2 $h]   ;# int g^2 dt  = tau * Ig2
    set Id2 [Simpson $d2 $h]   ;# int g'^2 dt = Id2 / tau
    # tp = n tau
    set A1 [expr {$n/2.0*$Id2}]
    set A3 [expr {$Ig2/(2.0*$n)}]
    return [list $A1 $A3]
}

# Frequency-domain integrals in u = w tau on a log grid (Simpson in ln u,
# integrand multiplied by u).  16 decades cover both tails to < 1e-8 even
# for n = 1 where w^2|G|^2 only falls as 1/u^2.
proc ::enc_model::FreqFactors {n} {
    variable pi
    set K [Knorm $n]
    set c [expr {($K*[fact $n])**2}]
    set lo [expr {log(1e-8)}]; set hi [expr {log(1e8)}]
    set N 3201
    set h [expr {($hi-$lo)/($N-1)}]
    set y1 {}; set y2 {}; set y3 {}
    for {set i 0} {$i < $N} {incr i} {
        set u [expr {exp($lo + $i*$h)}]
        set den [expr {(1.0+$u*$u)**($n+1)}]
        lappend y1 [expr {$u*$u*$u/$den}]
        lappend y2 [expr {$u*$u/$den}]
        lappend y3 [expr {$u/$den}]
    }
    set I2 [Simpson $y1 $h]   ;# int u^2/(1+u^2)^(n+1) du
    set I1 [Simpson $y2 $h]   ;# int u  /(1+u^2)^(n+1) du
    set I0 [Simpson $y3 $h]   ;# int 1  /(1+u^2)^(n+1) du
    # df = du/(2 pi tau), w = u/tau, tp = n tau
    set A1 [expr {$n*$c*$I2/(2.0*$pi)}]
    set A2 [expr {$c*$I1/(2.0*$pi)}]
    set A3 [expr {$c*$I0/(2.0*$pi*$n)}]
    return [list $A1 $A2 $A3]
}

# shaping_factors n ?-method time|freq?  -> dict {A1 A2 A3}
# A2 has no simple time-domain kernel, so it always comes from the
# frequency integral.  Results are cached per (n, method).
proc ::enc_model::shaping_factors {n args} {
    variable cache
    CheckN $n
    set method time
    foreach {k v} $args {
        switch -- $k {
            -method { set method $v }
            default { return -code error "unknown option $k" }
        }
    }
    if {$method ni {time freq}} { return -code error "method must be time or freq" }
    set key $n,$method
    if {[dict exists $cache $key]} { return [dict get $cache $key] }
    lassign [FreqFactors $n] A1f A2 A3f
    if {$method eq "time"} {
        lassign [TimeFactors $n] A1 A3
    } else {
        set A1 $A1f; set A3 $A3f
    }
    set d [dict create A1 $A1 A2 $A2 A3 $A3]
    dict set cache $key $d
    return $d
}

# Closed forms (see header); only a cross-check reference.
proc ::enc_model::closed_factors {n} {
    variable pi
    CheckN $n
    set c [expr {([Knorm $n]*[fact $n])**2}]
    set B1 [expr {exp([LnGamma 1.5]+[LnGamma [expr {$n-0.5}]]-[LnGamma [expr {$n+1.0}]])}]
    set B3 [expr {exp([LnGamma 0.5]+[LnGamma [expr {$n+0.5}]]-[LnGamma [expr {$n+1.0}]])}]
    return [dict create \
        A1 [expr {$n*$c*$B1/(4.0*$pi)}] \
        A2 [expr {$c/(4.0*$pi*$n)}] \
        A3 [expr {$c*$B3/(4.0*$pi*$n)}]]
}

# ln Gamma for half-integers and integers, exact by recursion (no tcllib
# dependency needed for the arguments used here).
proc ::enc_model::LnGamma {x} {
    variable pi
    set r 0.0
    while {$x > 1.5} { set x [expr {$x-1.0}]; set r [expr {$r+log($x)}] }
    if {abs($x-1.0) < 1e-12} { return $r }
    if {abs($x-0.5) < 1e-12} { return [expr {$r+0.5*log($pi)}] }
    if {abs($x-1.5) < 1e-12} { return [expr {$r+log(0.5*sqrt($pi))}] }
    return -code error "LnGamma only for integers and half-integers"
}

# --- ENC components, electrons rms ----------------------------------------

# e_n^2 = 4 k T gamma / gm (channel thermal noise); T is an optional trailing
# argument in kelvin, default 300.
proc ::enc_model::enc_series_white {Cin gm gamma tp n {T 300.0}} {
    variable q; variable kB
    set A1 [dict get [shaping_factors $n] A1]
    set en2 [expr {4.0*$kB*$T*$gamma/$gm}]
    return [expr {sqrt($A1*$en2*$Cin*$Cin/$tp)/$q}]
}

# Af: coefficient of the one-sided 1/f voltage PSD A_f/f, in V^2.  (A device
# model with Kf/(Cox W L f) gives Af = Kf/(Cox W L); the caller does that.)
# Independent of tp, as it must be for 1/f noise.
proc ::enc_model::enc_series_flicker {Cin Af tp n} {
    variable q; variable pi
    set A2 [dict get [shaping_factors $n] A2]
    return [expr {sqrt($A2*2.0*$pi*$Af*$Cin*$Cin)/$q}]
}

# i_n^2 = 2 q Ileak + 4 k T / Rf.  Rf <= 0 or "inf" means no feedback
# resistor (e.g. reset or active feedback elsewhere).
proc ::enc_model::enc_parallel {Ileak Rf T tp n} {
    variable q; variable kB
    set A3 [dict get [shaping_factors $n] A3]
    set in2 [expr {2.0*$q*$Ileak}]
    if {$Rf ne "inf" && $Rf > 0} {
        set in2 [expr {$in2 + 4.0*$kB*$T/$Rf}]
    }
    return [expr {sqrt($A3*$in2*$tp)/$q}]
}

# enc_budget -Cin .. -tp .. ?-n 3? ?-gm ..? ?-gamma 1? ?-T 300? ?-Af 0?
#            ?-Ileak 0? ?-Rf inf?
# -> dict {series_white flicker parallel total} in electrons rms.
# Terms whose parameters are absent contribute zero.
proc ::enc_model::enc_budget {args} {
    set o [dict create -n 3 -gamma 1.0 -T 300.0 -Af 0.0 -Ileak 0.0 -Rf inf -gm {}]
    foreach {k v} $args {
        if {![dict exists $o $k] && $k ni {-Cin -tp}} {
            return -code error "unknown option $k"
        }
        dict set o $k $v
    }
    foreach req {-Cin -tp} {
        if {![dict exists $o $req]} { return -code error "missing $req" }
    }
    dict with o {}
    set n ${-n}
    set sw 0.0
    if {${-gm} ne ""} {
        set sw [enc_series_white ${-Cin} ${-gm} ${-gamma} ${-tp} $n ${-T}]
    }
    set fl [enc_series_flicker ${-Cin} ${-Af} ${-tp} $n]
    set pa [enc_parallel ${-Ileak} ${-Rf} ${-T} ${-tp} $n]
    # Independent noise sources: add in quadrature.
    set tot [expr {sqrt($sw*$sw + $fl*$fl + $pa*$pa)}]
    return [dict create series_white $sw flicker $fl parallel $pa total $tot]
}

# Same options as enc_budget; returns the total in electrons rms.
proc ::enc_model::enc_total {args} {
    return [dict get [enc_budget {*}$args] total]
}

# enc_from_psd n tp Cin freqs vpsd ipsd -> electrons rms
# freqs: ascending Hz; vpsd [V^2/Hz] and ipsd [A^2/Hz]: one-sided
# input-referred PSDs, each a list matching freqs or a single number.
# Trapezoid in ln f of f*S(f) because simulator sweeps are logarithmic;
# f <= 0 points are ignored.  Band edges must cover the shaper passband.
proc ::enc_model::enc_from_psd {n tp Cin freqs vpsd ipsd} {
    variable q; variable pi
    CheckN $n
    set N [llength $freqs]
    foreach nm {vpsd ipsd} {
        set l [set $nm]
        if {[llength $l] == 1} {
            set $nm [lrepeat $N [lindex $l 0]]
        } elseif {[llength $l] != $N} {
            return -code error "$nm length [llength $l] != freqs length $N"
        }
    }
    set var 0.0
    set prev {}
    foreach f $freqs sv $vpsd si $ipsd {
        if {$f <= 0} continue
        set w [expr {2.0*$pi*$f}]
        # input current equivalent of the series source is w C e_n
        set y [expr {$f*($sv*$w*$w*$Cin*$Cin + $si)*[shaper_g $n $tp $w]}]
        set lf [expr {log($f)}]
        if {$prev ne ""} {
            lassign $prev lf0 y0
            set var [expr {$var + 0.5*($y+$y0)*($lf-$lf0)}]
        }
        set prev [list $lf $y]
    }
    return [expr {sqrt($var)/$q}]
}

# --- Rice rate -------------------------------------------------------------
# Rice: for stationary Gaussian noise with one-sided PSD S(f) the mean rate
# of upward zero crossings is  f0 = sqrt( int f^2 S df / int S df ).
#
# Output PSD shapes through CR-RC^n (u = w tau, tau = tp/n):
#   series white : S_out ~ w^2 C^2 e_n^2 |G|^2 ~ u^2 / (1+u^2)^(n+1)
#   parallel white: S_out ~ i_n^2 |G|^2      ~ 1   / (1+u^2)^(n+1)
# With J(a,m) = int_0^inf u^a/(1+u^2)^m du = B((a+1)/2, m-(a+1)/2)/2 and
# f = u/(2 pi tau):
#   series  : f0^2 = J(4,n+1)/J(2,n+1) / (2 pi tau)^2
#             J(4,n+1)/J(2,n+1) = G(5/2)G(n-3/2) / (G(3/2)G(n-1/2)) = 3/(2n-3)
#             f0 = n/(2 pi tp) * sqrt(3/(2n-3))          (needs n >= 2;
#             for n = 1 the PSD falls only as 1/f^2 and f0 diverges)
#   parallel: J(2,n+1)/J(0,n+1) = G(3/2)G(n-1/2) / (G(1/2)G(n+1/2)) = 1/(2n-1)
#             f0 = n/(2 pi tp) * sqrt(1/(2n-1))          (n >= 1)
# e.g. n = 3, series: f0 = 3/(2 pi tp) = 0.477/tp.
# C_in and the noise magnitudes cancel in the ratio; only the spectral shape
# (i.e. which noise kind dominates) matters.  A preamp-dominated channel is
# series-noise dominated, hence kind defaults to "series".
# f0 scales exactly as 1/tp, so the inversion is f0(tp=1)/rate.

proc ::enc_model::rice_rate {n tp {kind series}} {
    variable pi
    CheckN $n
    switch -- $kind {
        series   { set a 2; if {$n < 2} { return -code error "series-white Rice rate diverges for n=1" } }
        parallel { set a 0 }
        default  { return -code error "kind must be series or parallel" }
    }
    set tau [expr {double($tp)/$n}]
    # numeric J(a+2)/J(a) on the same log grid as FreqFactors
    set lo [expr {log(1e-8)}]; set hi [expr {log(1e8)}]
    set N 3201
    set h [expr {($hi-$lo)/($N-1)}]
    set yn {}; set yd {}
    for {set i 0} {$i < $N} {incr i} {
        set u [expr {exp($lo + $i*$h)}]
        set s [expr {pow($u,$a+1)/(1.0+$u*$u)**($n+1)}]
        lappend yd $s
        lappend yn [expr {$s*$u*$u}]
    }
    set ratio [expr {[Simpson $yn $h]/[Simpson $yd $h]}]
    return [expr {sqrt($ratio)/(2.0*$pi*$tau)}]
}

proc ::enc_model::rice_rate_closed {n tp {kind series}} {
    variable pi
    CheckN $n
    switch -- $kind {
        series   { set r [expr {3.0/(2*$n-3)}] }
        parallel { set r [expr {1.0/(2*$n-1)}] }
        default  { return -code error "kind must be series or parallel" }
    }
    if {$r <= 0} { return -code error "series-white Rice rate diverges for n=1" }
    return [expr {$n/(2.0*$pi*$tp)*sqrt($r)}]
}

# rice_peaking n rate ?kind? -> tp [s] giving the requested upward
# zero-crossing rate [Hz].
proc ::enc_model::rice_peaking {n rate {kind series}} {
    return [expr {[rice_rate $n 1.0 $kind]/double($rate)}]
}
