# devices.tcl -- device data for the hand analysis, extracted from ngspice through the one runner.
#
#   devices::sweep_jobs / devices::parse_sweep : tb_device_gmid (|VGS| sweep, op per point) ->
#       per point: vgs id gm gds cgg(total = cgg+cgso+cgdo) and per-um / derived quantities
#       idw [A/um]  gmid [1/V]  ft [Hz] = gm/(2 pi cgg)  vstar [V] = 2/(gm/ID)  gmw [S/um]  cggw [F/um]
#       gdsw [S/um]  intrinsic gain gm/gds
#   devices::noise_jobs / devices::parse_noise : tb_device_noise at a chosen bias ->
#       fitted input-referred PSD  Sv(f) = Sw + Kf / f^ef  (white floor, flicker magnitude, exponent)
#       gamma = Sw gm / 4kT ; area-normalised flicker Af*W*L with Af = Kf/(1 Hz)^ef * (1 kHz)^(1-ef)
#       i.e. Sv*f of the flicker part at 1 kHz, in V^2 um^2, plus the exponent ef.
#   devices::at  : interpolation of the sweep at a current density (log ID/W), for any width.
#
# Everything is in SI except widths/lengths (um, like the kit) and densities (A/um).
# The runner keys its work folder on bench/view/corner/temp/vdd/seed only (not on params), so jobs of one
# bench that differ only in params are given distinct seeds here; the benches do not use the seed.

package require Tcl 8.6
package provide hand::devices 1.0

namespace eval ::devices {
    variable kB 1.380649e-23
    variable pi [expr {acos(-1.0)}]
    # sweep geometry: 10 um fingers, the finger width of the input device the analysis chooses
    variable sweep_w 100
    variable sweep_nf 10
    variable sweep_vds 0.6
}

proc ::devices::kelvin {tempC} { expr {$tempC + 273.15} }

# ---- gm/ID sweep -----------------------------------------------------------------------------------

# corners: list of {corner temp vdd}; lengths: list of L (um). seedbase keeps work folders apart.
proc ::devices::sweep_jobs {corners lengths {seedbase 100}} {
    variable sweep_w; variable sweep_nf; variable sweep_vds
    set net [runner::netlist [dict get [runner::bench_info device_gmid] schematic] \
                 [file join $runner::build netlist device_gmid]]
    set jobs {}
    set s $seedbase
    foreach c $corners {
        lassign $c corner temp vdd
        foreach L $lengths {
            lappend jobs [runner::prepare device_gmid corner $corner temp $temp vdd $vdd seed [incr s] netlist $net \
                              params [list ldev $L wdev $sweep_w nfing $sweep_nf vds $sweep_vds]]
            dict set ::devices::jobkey $s [list $corner $temp $vdd $L]
        }
    }
    return $jobs
}

# rows: runner rows of device_gmid jobs -> dict key {corner L type} -> list of point dicts, ascending id
proc ::devices::parse_sweep {rows} {
    variable sweep_w; variable pi
    set raw [dict create]
    foreach r $rows {
        lassign $r bench view corner temp vdd run seed q v u
        if {$bench ne "device_gmid"} continue
        lassign [dict get $::devices::jobkey $seed] c t vd L
        if {![regexp {^(nfet|pfet)_(\w+):(\d+)$} $q -> type what k]} continue
        dict set raw [list $corner $L $type] $k $what $v
        dict set raw [list $corner $L $type] $k temp $t
    }
    set out [dict create]
    dict for {key pts} $raw {
        set list {}
        foreach k [lsort -integer [dict keys $pts]] {
            set p [dict get $pts $k]
            set id [expr {abs([dict get $p id])}]
            set gm [dict get $p gm]
            if {$id <= 0 || $gm <= 0} continue
            set cg [dict get $p cgg]
            set gds [dict get $p gds]
            dict set p id $id
            dict set p idw [expr {$id/$sweep_w}]
            dict set p gmid [expr {$gm/$id}]
            dict set p vstar [expr {2.0*$id/$gm}]
            dict set p ft [expr {$gm/(2*$pi*$cg)}]
            dict set p gmw [expr {$gm/$sweep_w}]
            dict set p cggw [expr {$cg/$sweep_w}]
            dict set p gdsw [expr {$gds/$sweep_w}]
            dict set p a0 [expr {$gm/$gds}]
            lappend list $p
        }
        dict set out $key $list
    }
    return $out
}

# Interpolate point quantities at density idw [A/um] (linear in log idw); errors outside the swept range.
proc ::devices::at {sweep corner L type idw} {
    set pts [dict get $sweep [list $corner $L $type]]
    set x [expr {log($idw)}]
    set prev {}
    foreach p $pts {
        set xp [expr {log([dict get $p idw])}]
        if {$prev ne "" && $xp >= $x} {
            lassign $prev x0 p0
            if {$xp == $x0} { return $p }
            set a [expr {($x-$x0)/($xp-$x0)}]
            set r [dict create]
            dict for {k v0} $p0 {
                set v1 [dict get $p $k]
                dict set r $k [expr {$v0 + $a*($v1-$v0)}]
            }
            dict set r idw $idw
            return $r
        }
        set prev [list $xp $p]
    }
    return -code error "density $idw A/um outside the swept range for $type L=$L at $corner"
}

# Device at width W [um] and drain current ID [A]: gm, cgg, gds, vgs, gmid, ft, vstar.
proc ::devices::device {sweep corner L type W ID} {
    set p [at $sweep $corner $L $type [expr {$ID/$W}]]
    return [dict create W $W L $L ID $ID gm [expr {[dict get $p gmw]*$W}] cgg [expr {[dict get $p cggw]*$W}] \
                gds [expr {[dict get $p gdsw]*$W}] vgs [dict get $p vgs] gmid [dict get $p gmid] \
                ft [dict get $p ft] vstar [dict get $p vstar] a0 [dict get $p a0] idw [expr {$ID/$W}]]
}

# Density at which the device reaches a given V* = 2 ID/gm, searching upward from the point of lowest V*
# (peak gm/ID); the very-low-current end of the sweep is not used.
proc ::devices::idw_for_vstar {sweep corner L type vstar} {
    set pts [dict get $sweep [list $corner $L $type]]
    set i0 0; set vmin 1e9
    for {set i 0} {$i < [llength $pts]} {incr i} {
        set v [dict get [lindex $pts $i] vstar]
        if {$v < $vmin} { set vmin $v; set i0 $i }
    }
    for {set i [expr {$i0+1}]} {$i < [llength $pts]} {incr i} {
        set p [lindex $pts $i]; set prev [lindex $pts $i-1]
        if {[dict get $p vstar] >= $vstar} {
            set v0 [dict get $prev vstar]; set v1 [dict get $p vstar]
            set a [expr {($vstar-$v0)/($v1-$v0)}]
            return [expr {exp(log([dict get $prev idw]) + $a*(log([dict get $p idw])-log([dict get $prev idw])))}]
        }
    }
    return -code error "V* $vstar V not reached by $type L=$L at $corner within the swept |VGS|"
}

# ---- noise ---------------------------------------------------------------------------------------------

# biases: list of dicts {corner temp vdd L vgsn vgsp vds ?ft_nfet ft_pfet?}; one job each (nfet and pfet in one deck).
# ft_<type>: the fit uses only decade points up to the device's fT (above it the gate-referred bench spectrum
# is shaped by Cgd feed-through, not by the device's noise).
proc ::devices::noise_jobs {biases {seedbase 200}} {
    variable sweep_w; variable sweep_nf
    set net [runner::netlist [dict get [runner::bench_info device_noise] schematic] \
                 [file join $runner::build netlist device_noise]]
    set jobs {}
    set s $seedbase
    foreach b $biases {
        dict with b {}
        lappend jobs [runner::prepare device_noise corner $corner temp $temp vdd $vdd seed [incr s] netlist $net \
                          params [list ldev $L wdev $sweep_w nfing $sweep_nf vgsn $vgsn vgsp $vgsp rl 1 vdsup $vds]]
        dict set ::devices::noisekey $s $b
    }
    return $jobs
}

# Fit Sv(f) = Sw + Kf/f^ef to the decade points.  ef from the two lowest decades (flicker-dominated),
# then Sw and Kf by linear least squares on all points with ef fixed; two passes so the white floor
# is removed from the slope estimate.
proc ::devices::fit_psd {freqs svs {fmax 1e99}} {
    set ff {}; set ss {}
    foreach f $freqs sv $svs { if {$f <= $fmax} { lappend ff $f; lappend ss $sv } }
    if {[llength $ff] >= 4} { set freqs $ff; set svs $ss }
    set f0 [lindex $freqs 0]; set f1 [lindex $freqs 1]
    set Sw 0.0
    for {set pass 0} {$pass < 3} {incr pass} {
        set a [expr {[lindex $svs 0]-$Sw}]; set b [expr {[lindex $svs 1]-$Sw}]
        set ef [expr {log($a/$b)/log($f1/$f0)}]
        # least squares for Sv = Sw*1 + Kf*x, x = f^-ef, relative weighting (divide by Sv)
        set s11 0; set s12 0; set s22 0; set t1 0; set t2 0
        foreach f $freqs sv $svs {
            set w [expr {1.0/$sv}]
            set x [expr {pow($f,-$ef)}]
            set s11 [expr {$s11 + $w*$w}]
            set s12 [expr {$s12 + $w*$w*$x}]
            set s22 [expr {$s22 + $w*$w*$x*$x}]
            set t1 [expr {$t1 + $w*$w*$sv}]
            set t2 [expr {$t2 + $w*$w*$x*$sv}]
        }
        set det [expr {$s11*$s22-$s12*$s12}]
        set Sw [expr {($t1*$s22-$t2*$s12)/$det}]
        set Kf [expr {($s11*$t2-$s12*$t1)/$det}]
    }
    # worst relative residual of the fit, to be reported
    set worst 0.0
    foreach f $freqs sv $svs {
        set m [expr {$Sw + $Kf*pow($f,-$ef)}]
        set e [expr {abs($m-$sv)/$sv}]
        if {$e > $worst} { set worst $e }
    }
    return [dict create Sw $Sw Kf $Kf ef $ef fit_err $worst]
}

# rows -> list of dicts, one per bias and device type: corner temp L type W id gm gamma Sw Kf ef AfWL fit_err
proc ::devices::parse_noise {rows} {
    variable kB; variable sweep_w
    set raw [dict create]
    foreach r $rows {
        lassign $r bench view corner temp vdd run seed q v u
        if {$bench ne "device_noise"} continue
        if {[regexp {^(nfet|pfet)_(sv|sv_f):(\d+)$} $q -> type what k]} {
            dict set raw $seed $type $what $k $v
        } elseif {[regexp {^(nfet|pfet)_(gm|id)$} $q -> type what]} {
            dict set raw $seed $type $what $v
        }
    }
    set out {}
    foreach seed [lsort -integer [dict keys $raw]] {
        set b [dict get $::devices::noisekey $seed]
        foreach type {nfet pfet} {
            set d [dict get $raw $seed $type]
            set ks [lsort -integer [dict keys [dict get $d sv]]]
            set fs {}; set svs {}
            foreach k $ks { lappend fs [dict get $d sv_f $k]; lappend svs [dict get $d sv $k] }
            set fmax [expr {[dict exists $b ft_$type] ? [dict get $b ft_$type] : 1e99}]
            set fit [fit_psd $fs $svs $fmax]
            set T [kelvin [dict get $b temp]]
            set gm [dict get $d gm]
            set id [expr {abs([dict get $d id])}]
            set ef [dict get $fit ef]
            set L [dict get $b L]
            # Sv*f of the flicker part at 1 kHz, times the gate area
            set AfWL [expr {[dict get $fit Kf]*pow(1e3,1.0-$ef)*$sweep_w*$L}]
            lappend out [dict create corner [dict get $b corner] temp [dict get $b temp] L $L type $type \
                             W $sweep_w id $id idw [expr {$id/$sweep_w}] gm $gm \
                             gamma [expr {[dict get $fit Sw]*$gm/(4*$kB*$T)}] \
                             Sw [dict get $fit Sw] Kf [dict get $fit Kf] ef $ef AfWL $AfWL \
                             fit_err [dict get $fit fit_err] freqs $fs svs $svs]
        }
    }
    return $out
}

# Noise coefficients at a density (linear in log idw between the measured biases, clamped at the ends).
proc ::devices::noise_at {noise corner L type idw} {
    set pts {}
    foreach n $noise {
        if {[dict get $n corner] eq $corner && [dict get $n L] == $L && [dict get $n type] eq $type} {
            lappend pts $n
        }
    }
    if {![llength $pts]} { return -code error "no noise data for $type L=$L at $corner" }
    set pts [lsort -real -command {apply {{a b} {expr {[dict get $a idw] < [dict get $b idw] ? -1 : 1}}}} $pts]
    set keys {gamma AfWL ef}
    if {$idw <= [dict get [lindex $pts 0] idw]} { set p [lindex $pts 0] ; return [dict filter $p key {*}$keys] }
    if {$idw >= [dict get [lindex $pts end] idw]} { set p [lindex $pts end]; return [dict filter $p key {*}$keys] }
    for {set i 1} {$i < [llength $pts]} {incr i} {
        set p0 [lindex $pts $i-1]; set p1 [lindex $pts $i]
        if {$idw <= [dict get $p1 idw]} {
            set a [expr {(log($idw)-log([dict get $p0 idw]))/(log([dict get $p1 idw])-log([dict get $p0 idw]))}]
            set r [dict create]
            foreach k $keys { dict set r $k [expr {[dict get $p0 $k] + $a*([dict get $p1 $k]-[dict get $p0 $k])}] }
            return $r
        }
    }
}

# One-sided input-referred PSD of a device of gate area W*L [um^2] at frequency f, from noise_at data.
proc ::devices::sv {coef gm T W L f} {
    variable kB
    set ef [dict get $coef ef]
    set white [expr {4*$kB*$T*[dict get $coef gamma]/$gm}]
    set flick [expr {[dict get $coef AfWL]/($W*$L)*pow(1e3,$ef-1.0)/pow($f,$ef)}]
    return [list $white $flick]
}
