#!/usr/bin/env tclsh
# DNL / INL of the three 8-bit threshold DACs (xschem/dac8.sch) from the runner's results.
#   tclsh sim/dac_linearity.tcl ?-bench NAME,NAME? ?-results DIR? ?-plots DIR? ?-noplot 1?
# Reads build/results/<bench>.schematic.tsv (benches dac_linearity and dac_linearity_mc, bench
# xschem/benches/tb_dac_linearity.sch), whose rows dac_iout:<dac>_<code> are the DAC output currents
# (dac = ta, tb: per-channel trim DACs; g: global DAC), and appends derived rows to the same file, in the same
# results format, per corner and per run:
#   dac_dnl:<dac>        max |DNL| over codes 1..255              LSB   (spec row dac_dnl, limit 0.5 LSB)
#   dac_inl:<dac>        max |INL| over codes 0..255              LSB
#   dac_lsb:<dac>        end-point LSB (I(255) - I(0)) / 255      A
#   dac_monotonic:<dac>  1 if every step I(c) - I(c-1) > 0, else 0
#   dac_dnl_code:<dac>, dac_inl_code:<dac>   code of the worst DNL / INL
#   dac_unit_sigma:<dac> spread of the 15 MSB segment currents (16 units each) as the sigma of one unit:
#                        stdev/mean of the segments x sqrt(16), in % (mismatch seen in the circuit itself)
#   dac_codes:<dac>      number of codes measured by ngspice in that run (256 = full sweep, 20 = element codes)
#   dac_superpos:<dac>   full-sweep runs only: max |I(c) - I_composed(c)| / LSB, where I_composed is built from
#                        the 20 element codes alone (the check that makes composition legitimate for the
#                        Monte Carlo runs that measure only the element codes)
#   dac_compliance:<dac> max |I(255, OUT) - I(255, 1.3 V)| over OUT 0.9..1.8 V, in LSB (requirement 0.1)
# Derived rows from an earlier pass are replaced, so the script can run again on the same file.
# Exit 1 with one line on stderr when the results cannot be analysed (missing codes, no file, LSB <= 0), or when
# a full sweep disagrees with the composition by more than 0.01 LSB (then the composed Monte Carlo runs are not
# to be trusted; the rows are still written). The summary line per corner and DAC says PASS only when the worst
# DNL <= 0.5 LSB, every run is monotonic and the compliance (where measured) is <= 0.1 LSB.

package require Tcl 8.6
package require math::statistics
# runner.tcl may be loading this file itself (through sim/derive.tcl): source it only when it is not there
if {[catch {package present beamtrim::runner}]} { source [file join [file dirname [info script]] runner.tcl] }

namespace eval ::daclin {
    variable dacs {ta tb g}
    variable derived {dac_dnl dac_inl dac_lsb dac_monotonic dac_dnl_code dac_inl_code dac_codes dac_unit_sigma dac_superpos dac_compliance}
    # codes measured in the Monte Carlo runs: baseline, the 4 binary LSBs, the 15 thermometer steps
    variable elem_codes {0 1 2 4 8 16 32 48 64 80 96 112 128 144 160 176 192 208 224 240}
    # composition is trusted only while every full sweep agrees with it to this (LSB)
    variable superpos_max 0.01
    # OUT compliance requirement (LSB), OUT 0.9..1.8 V
    variable compliance_max 0.1
}

# currents: list of 256 output currents, index = code. Returns a dict:
#   lsb, dnl (list, index c-1 for code c = 1..255), inl (list, index = code), dnl_max, dnl_code, inl_max,
#   inl_code, monotonic (1/0), nonmono (codes c whose step I(c)-I(c-1) <= 0)
proc ::daclin::dnl_inl {currents} {
    if {[llength $currents] != 256} { return -code error "need 256 codes, got [llength $currents]" }
    foreach i $currents {
        if {![string is double -strict $i]} { return -code error "not a number: '$i'" }
    }
    set i0 [lindex $currents 0]
    set lsb [expr {([lindex $currents 255] - $i0) / 255.0}]
    if {$lsb <= 0} { return -code error "end-point LSB is not positive ($lsb A)" }
    set dnl {}; set inl {}; set nonmono {}
    set dmax -1; set dcode -1; set imax -1; set icode -1
    for {set c 0} {$c < 256} {incr c} {
        set ic [lindex $currents $c]
        set e [expr {($ic - $i0) / $lsb - $c}]
        lappend inl $e
        if {abs($e) > $imax} { set imax [expr {abs($e)}]; set icode $c }
        if {$c == 0} continue
        set step [expr {$ic - [lindex $currents $c-1]}]
        set d [expr {$step / $lsb - 1.0}]
        lappend dnl $d
        if {abs($d) > $dmax} { set dmax [expr {abs($d)}]; set dcode $c }
        if {$step <= 0} { lappend nonmono $c }
    }
    return [dict create lsb $lsb dnl $dnl inl $inl dnl_max $dmax dnl_code $dcode inl_max $imax inl_code $icode \
                monotonic [expr {[llength $nonmono] == 0}] nonmono $nonmono]
}

# Relative sigma of one unit source (%) from the 15 thermometer segments of 16 units each.
proc ::daclin::unit_sigma {currents} {
    set segs {}
    for {set j 0} {$j < 15} {incr j} {
        lappend segs [expr {[lindex $currents [expr {16 * ($j + 1)}]] - [lindex $currents [expr {16 * $j}]]}]
    }
    expr {100.0 * 4.0 * [::math::statistics::stdev $segs] / [::math::statistics::mean $segs]}
}

# elem: dict code -> current for the 20 element codes. Returns the 256 currents by superposition:
#   I(c) = I(16*h) + sum over set bits k of (c mod 16) of (I(2^k) - I(0)),   h = c / 16
proc ::daclin::compose {elem} {
    variable elem_codes
    foreach c $elem_codes {
        if {![dict exists $elem $c]} { return -code error "element code $c missing" }
    }
    set i0 [dict get $elem 0]
    set out {}
    for {set c 0} {$c < 256} {incr c} {
        set h [expr {$c / 16}]; set l [expr {$c % 16}]
        set i [dict get $elem [expr {16 * $h}]]
        for {set k 0} {$k < 4} {incr k} {
            if {($l >> $k) & 1} { set i [expr {$i + [dict get $elem [expr {1 << $k}]] - $i0}] }
        }
        lappend out $i
    }
    return $out
}

# rows: results rows (dicts). Returns {derived-rows report-lines curves}; curves is a dict
# "corner temp vdd run dac" -> dnl/inl result dict (for the plots).
proc ::daclin::analyse {rows} {
    variable dacs
    variable derived
    # group the currents: key = bench view corner temp vdd run seed; value dict dac -> code -> I
    set groups [dict create]
    set compl [dict create]
    foreach r $rows {
        set q [dict get $r quantity]
        set key [list [dict get $r bench] [dict get $r view] [dict get $r corner] [dict get $r temp] \
                     [dict get $r vdd] [dict get $r run] [dict get $r seed]]
        if {[regexp {^dac_iout:([a-z]+)_(\d+)$} $q -> dac code]} {
            dict set groups $key $dac $code [dict get $r value]
        } elseif {[regexp {^dac_compl:([a-z]+)$} $q -> dac]} {
            dict set compl $key $dac [dict get $r value]
        }
    }
    if {![dict size $groups]} { return -code error "no dac_iout rows" }
    set out {}; set report {}; set curves [dict create]
    foreach key [lsort -dictionary [dict keys $groups]] {
        lassign $key bench view corner temp vdd run seed
        foreach dac $dacs {
            if {![dict exists $groups $key $dac]} { return -code error "no currents of DAC $dac at $corner $temp $vdd run $run" }
            set m [dict get $groups $key $dac]
            set n [dict size $m]
            set elem [dict create]
            foreach c $::daclin::elem_codes { if {[dict exists $m $c]} { dict set elem $c [dict get $m $c] } }
            set superpos ""
            if {$n == 256} {
                set cur {}
                for {set c 0} {$c < 256} {incr c} {
                    if {![dict exists $m $c]} { return -code error "code $c of DAC $dac missing at $corner run $run" }
                    lappend cur [dict get $m $c]
                }
                set res [dnl_inl $cur]
                set comp [compose $elem]
                set worst 0
                foreach a $cur b $comp { set worst [expr {max($worst, abs($a - $b))}] }
                set superpos [expr {$worst / [dict get $res lsb]}]
            } elseif {$n == [llength $::daclin::elem_codes]} {
                set cur [compose $elem]
                set res [dnl_inl $cur]
            } else {
                return -code error "DAC $dac at $corner run $run: $n codes (need 256, or the 20 element codes)"
            }
            dict set curves [list $corner $temp $vdd $run $dac] $res
            set base [list $bench $view $corner $temp $vdd $run $seed]
            lappend out [list {*}$base dac_dnl:$dac [format %.5f [dict get $res dnl_max]] LSB]
            lappend out [list {*}$base dac_inl:$dac [format %.5f [dict get $res inl_max]] LSB]
            lappend out [list {*}$base dac_lsb:$dac [format %.6e [dict get $res lsb]] A]
            lappend out [list {*}$base dac_monotonic:$dac [dict get $res monotonic] bool]
            lappend out [list {*}$base dac_dnl_code:$dac [dict get $res dnl_code] code]
            lappend out [list {*}$base dac_inl_code:$dac [dict get $res inl_code] code]
            lappend out [list {*}$base dac_codes:$dac $n codes]
            lappend out [list {*}$base dac_unit_sigma:$dac [format %.4f [unit_sigma $cur]] %]
            set extra ""
            if {$superpos ne ""} {
                lappend out [list {*}$base dac_superpos:$dac [format %.5f $superpos] LSB]
                append extra [format "  superpos %.4f LSB" $superpos]
            }
            if {[dict exists $compl $key $dac]} {
                set cl [expr {[dict get $compl $key $dac] / [dict get $res lsb]}]
                lappend out [list {*}$base dac_compliance:$dac [format %.5f $cl] LSB]
                append extra [format "  compliance %.4f LSB" $cl]
            }
            lappend report [format "%-17s %-6s %4s %5s run %2s %-2s LSB %.4f uA  DNL %.4f (code %3d)  INL %.4f (code %3d)  monotonic %s%s" \
                                $bench $corner $temp $vdd $run $dac [expr {[dict get $res lsb] * 1e6}] \
                                [dict get $res dnl_max] [dict get $res dnl_code] [dict get $res inl_max] \
                                [dict get $res inl_code] [expr {[dict get $res monotonic] ? "yes" : "NO"}] $extra]
        }
    }
    return [list $out $report $curves]
}

# For the runner's per-run hook (sim/derive.tcl): rows of ONE run as {quantity value unit run}; returns the
# derived rows as {quantity value unit}. Raises when the full sweep disagrees with the composition.
#   proc ::derive::dac_linearity {rows} { ::daclin::derive_run $rows }   (and the same for dac_linearity_mc)
proc ::daclin::derive_run {rows} {
    set d [lmap r $rows {dict create bench - view - corner - temp - vdd - run [lindex $r 3] seed - \
                             quantity [lindex $r 0] value [lindex $r 1] unit [lindex $r 2]}]
    set derived [lindex [analyse $d] 0]
    foreach r $derived {
        if {[string match dac_superpos:* [lindex $r 7]] && [lindex $r 8] > $::daclin::superpos_max} {
            return -code error "composition from the element codes disagrees with the full sweep: [lindex $r 7] = [lindex $r 8] LSB"
        }
    }
    return [lmap r $derived {lrange $r 7 9}]
}

# Worst case per DAC over every row of one corner, and Monte Carlo statistics of the worst |DNL|.
proc ::daclin::summary {derived} {
    set by [dict create]
    foreach r $derived {
        lassign $r bench view corner temp vdd run seed q v u
        if {![regexp {^dac_(dnl|inl|monotonic|dnl_code|unit_sigma|compliance):(\w+)$} $q -> what dac]} continue
        dict set by [list $bench $corner $temp $vdd $dac] $run $what $v
    }
    set lines {}
    foreach k [lsort -dictionary [dict keys $by]] {
        lassign $k bench corner temp vdd dac
        set runs [dict get $by $k]
        set worst -1; set wrun ""; set wcode ""; set allmono 1; set dnls {}; set s2 0; set compl ""
        dict for {run d} $runs {
            if {[dict exists $d compliance]} { set compl [expr {$compl eq "" ? [dict get $d compliance] : max($compl, [dict get $d compliance])}] }
            lappend dnls [dict get $d dnl]
            set s2 [expr {$s2 + [dict get $d unit_sigma] ** 2}]
            if {[dict get $d dnl] > $worst} { set worst [dict get $d dnl]; set wrun $run; set wcode [dict get $d dnl_code] }
            if {![dict get $d monotonic]} { set allmono 0 }
        }
        set stat ""
        if {[llength $dnls] > 2} {
            set stat [format "  worst-|DNL| over runs: mean %.4f sigma %.4f; unit sigma (rms over runs) %.2f %%" \
                          [::math::statistics::mean $dnls] [::math::statistics::stdev $dnls] \
                          [expr {sqrt($s2 / [llength $dnls])}]]
        }
        set ok [expr {$worst <= 0.5 && $allmono && ($compl eq "" || $compl <= $::daclin::compliance_max)}]
        set ctext [expr {$compl eq "" ? "" : [format ", compliance %.4f LSB" $compl]}]
        lappend lines [format "%-17s %-6s %4s %5s %-2s: %2d run(s), worst DNL %.4f LSB at code %s run %s, monotonic in all: %s%s, %s%s" \
                           $bench $corner $temp $vdd $dac [llength $dnls] $worst $wcode $wrun \
                           [expr {$allmono ? "yes" : "NO"}] $ctext [expr {$ok ? "PASS" : "FAIL"}] $stat]
    }
    return $lines
}

# PNG of DNL and INL per DAC (gnuplot pngcairo). Full-sweep benches: one curve per corner and DAC;
# Monte Carlo: per code the largest and smallest DNL over the runs (envelope) and the INL of each run.
proc ::daclin::plot {bench curves dir} {
    if {[catch {exec sh -c "command -v gnuplot"}]} { puts stderr "dac_linearity: gnuplot not found, no plot"; return "" }
    file mkdir $dir
    set dat [file join $dir $bench.dat]
    set fh [open $dat w]
    set series {}
    set keys [lsort -dictionary [dict keys $curves]]
    set runs [lsort -unique [lmap k $keys {lindex $k 3}]]
    if {[llength $runs] > 1} {
        foreach dac $::daclin::dacs {
            set sel [lmap k $keys {expr {[lindex $k 4] eq $dac ? $k : [continue]}}]
            foreach corner [lsort -unique [lmap k $sel {lindex $k 0}]] {
                puts $fh "# $corner $dac: code dnl_min dnl_max inl_min inl_max"
                for {set c 1} {$c < 256} {incr c} {
                    set dl {}; set il {}
                    foreach k $sel {
                        if {[lindex $k 0] ne $corner} continue
                        lappend dl [lindex [dict get $curves $k dnl] $c-1]
                        lappend il [lindex [dict get $curves $k inl] $c]
                    }
                    puts $fh "$c [tcl::mathfunc::min {*}$dl] [tcl::mathfunc::max {*}$dl] [tcl::mathfunc::min {*}$il] [tcl::mathfunc::max {*}$il]"
                }
                puts $fh "\n"
                set nrun [llength [lmap k $sel {expr {[lindex $k 0] eq $corner ? $k : [continue]}}]]
                lappend series "$corner $dac ($nrun runs)"
            }
        }
        set dnlplot [join [lmap s $series {set i [lsearch $series $s]; format {'%s' index %d using 1:2:3 with filledcurves title '%s'} $dat $i $s}] ", "]
        append dnlplot ", 0.5 with lines dt 2 lc rgb 'black' title 'limit +-0.5 LSB', -0.5 with lines dt 2 lc rgb 'black' notitle"
        set inlplot [join [lmap s $series {set i [lsearch $series $s]; format {'%s' index %d using 1:4:5 with filledcurves title '%s'} $dat $i $s}] ", "]
    } else {
        foreach k $keys {
            lassign $k corner temp vdd run dac
            puts $fh "# $corner $temp $vdd $dac: code dnl inl"
            set r [dict get $curves $k]
            for {set c 1} {$c < 256} {incr c} { puts $fh "$c [lindex [dict get $r dnl] $c-1] [lindex [dict get $r inl] $c]" }
            puts $fh "\n"
            lappend series "$corner/$temp/$vdd $dac"
        }
        set dnlplot [join [lmap s $series {set i [lsearch $series $s]; format {'%s' index %d using 1:2 with lines title '%s'} $dat $i $s}] ", "]
        set inlplot [join [lmap s $series {set i [lsearch $series $s]; format {'%s' index %d using 1:3 with lines title '%s'} $dat $i $s}] ", "]
    }
    close $fh
    set png [file join $dir $bench.png]
    set gp [file join $dir $bench.gp]
    set fh [open $gp w]
    puts $fh "set terminal pngcairo noenhanced size 1200,900 font ',9'"
    puts $fh "set output '$png'"
    puts $fh "set multiplot layout 2,1 title '$bench: threshold DAC linearity (dac8; ta, tb trim, g global)'"
    puts $fh "set grid; set xrange \[0:255\]; set key outside right; set style fill transparent solid 0.3"
    puts $fh "set ylabel 'DNL (LSB)'"
    puts $fh "plot $dnlplot"
    puts $fh "set ylabel 'INL (LSB)'; set xlabel 'code'"
    puts $fh "plot $inlplot"
    puts $fh "unset multiplot"
    close $fh
    if {[catch {exec gnuplot $gp 2>@1} msg]} { puts stderr "dac_linearity: gnuplot failed: $msg"; return "" }
    return $png
}

proc ::daclin::main {argv} {
    set o [dict create -bench dac_linearity,dac_linearity_mc -results [file join $::runner::build results] \
               -plots [file join $::runner::build plots] -noplot 0]
    foreach {k v} $argv {
        if {![dict exists $o $k]} { return -code error "unknown option $k" }
        dict set o $k $v
    }
    set done 0
    foreach bench [split [dict get $o -bench] ,] {
        set file [file join [dict get $o -results] $bench.schematic.tsv]
        if {![file exists $file]} { puts "dac_linearity: $bench: no results ($file), skipped"; continue }
        set rows {}
        foreach r [::runner::read_results $file] {
            if {[regsub {:.*$} [dict get $r quantity] {}] in $::daclin::derived} continue
            lappend rows $r
        }
        lassign [analyse $rows] derived report curves
        set keep [lmap r $rows {lmap c $::runner::columns {dict get $r $c}}]
        ::runner::write_results $file [concat $keep $derived]
        puts [join $report \n]
        puts [join [summary $derived] \n]
        if {![dict get $o -noplot]} {
            set png [plot $bench $curves [dict get $o -plots]]
            if {$png ne ""} { puts "dac_linearity: plot $png" }
        }
        puts "dac_linearity: $bench: [llength $derived] rows appended to [file tail $file]"
        foreach r $derived {
            if {[string match dac_superpos:* [lindex $r 7]] && [lindex $r 8] > $::daclin::superpos_max} {
                lappend bad "[lindex $r 2] run [lindex $r 5] [lindex $r 7] = [lindex $r 8] LSB"
            }
        }
        incr done
    }
    if {[info exists bad]} {
        return -code error "composition from the element codes disagrees with the full sweep (> $::daclin::superpos_max LSB): [join $bad {; }]"
    }
    if {!$done} { return -code error "no DAC results found in [dict get $o -results]" }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::daclin::main $argv} msg]} {
        puts stderr "dac_linearity: $msg"
        exit 1
    }
}
