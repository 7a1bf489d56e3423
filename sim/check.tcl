#!/usr/bin/env tclsh
# make check: hold every measured figure against the spec table.
#   tclsh sim/check.tcl ?-results DIR? ?-spec FILE? ?-out FILE? ?-corners ci|full?
# One line per row, view and corner: value (worst case over runs and cases), project limit, brief figure,
# margin, PASS/FAIL. A row with no measurement is FAIL (missing). Exit 1 if any line is not PASS.
source [file join [file dirname [info script]] runner.tcl]

set o [dict create -results [file join $runner::build results] -spec [file join $runner::root spec channel_spec.tsv] \
           -out [file join $runner::build check.tsv] -corners ci -pending-unregistered 0]
foreach {k v} $argv {
    if {![dict exists $o $k]} { puts stderr "check.tcl: unknown option $k"; exit 2 }
    dict set o $k $v
}

proc fmt {v} {
    if {$v eq ""} { return "-" }
    if {![string is double -strict $v]} { return $v }
    return [format %.4g $v]
}

proc bound {lo hi} {
    if {$lo ne "" && $hi ne ""} { return "$lo..$hi" }
    if {$lo ne ""} { return ">=$lo" }
    if {$hi ne ""} { return "<=$hi" }
    return "-"
}

# margin > 0 passes; for a two-sided limit it is the distance to the nearer bound
proc margin {v lo hi} {
    set m {}
    if {$hi ne ""} { lappend m [expr {$hi - $v}] }
    if {$lo ne ""} { lappend m [expr {$v - $lo}] }
    if {![llength $m]} { return 0 }
    return [tcl::mathfunc::min {*}$m]
}

# extracted against schematic, in % of the schematic figure
proc change {s x} {
    if {![string is double -strict $s] || ![string is double -strict $x]} { return "change -" }
    if {$s == 0} { return "change [fmt [expr {$x - $s}]] abs" }
    return [format "change %+.1f %%" [expr {100.0 * ($x - $s) / abs($s)}]]
}

proc same {a b} { expr {[string is double -strict $a] && [string is double -strict $b] ? abs($a - $b) < 1e-6 : $a eq $b} }

if {[catch {
    set spec [runner::read_tsv [dict get $o -spec]]
    set results {}
    foreach f [lsort [glob -nocomplain -directory [dict get $o -results] *.tsv]] {
        lappend results {*}[runner::read_tsv $f]
    }
} msg]} {
    puts stderr "check.tcl: $msg"
    exit 2
}

# for make test only: a row whose bench is not in the registry yet (a later issue) is PENDING, not PASS
set registered {}
foreach r [runner::read_tsv [file join $runner::root sim benches.tsv]] { lappend registered [dict get $r bench] }
set lines {}
set pairs {}
set nfail 0
set npend 0
foreach row $spec {
    set id [dict get $row id]
    set lo [dict get $row limit_min]
    set hi [dict get $row limit_max]
    set corners {}
    if {[dict get $row corners] eq "none"} {
        set corners [list [dict create corner - temp - vdd -]]
    } else {
        foreach s [split [dict get $row corners] +] {
            if {$s eq "ci" && [dict get $o -corners] eq "full"} { set s full }
            lappend corners {*}[runner::corner_set $s]
        }
    }
    # per corner, every view of the row one under the other (schematic beside extracted)
    set sval [dict create]
    foreach c $corners {
        foreach view [split [dict get $row views] ,] {
            set worst ""; set wm ""; set wcase ""; set n 0; set perq [dict create]
            foreach r $results {
                set q [dict get $r quantity]
                if {$q ne $id && ![string match "$id:*" $q]} continue
                if {[dict get $r view] ne $view} continue
                set rc [regsub {_mm$} [dict get $r corner] {}]
                if {$rc ne [dict get $c corner] || ![same [dict get $r temp] [dict get $c temp]] || ![same [dict get $r vdd] [dict get $c vdd]]} continue
                set v [dict get $r value]
                if {![string is double -strict $v]} continue
                incr n
                set m [margin $v $lo $hi]
                if {![dict exists $perq $q] || $m < [lindex [dict get $perq $q] 0]} { dict set perq $q [list $m $v] }
                if {$wm eq "" || $m < $wm} {
                    set wm $m; set worst $v
                    set wcase "[dict get $r bench] $q run [dict get $r run] seed [dict get $r seed]"
                }
            }
            if {$n == 0 && [dict get $o -pending-unregistered] && [dict get $row bench] ni $registered} {
                set verdict PENDING; set note "bench [dict get $row bench] not written yet"
            } elseif {$n == 0 && [dict get $o -pending-unregistered] && $view eq "extracted" && ![file exists [file join $runner::root verify pex.tcl]]} {
                set verdict PENDING; set note "no extraction flow yet (verify/pex.tcl)"
            } elseif {$n == 0 && [dict get $o -pending-unregistered] && $view eq "extracted" \
                          && ![file exists [file join [dict get $o -results] [dict get $row bench].extracted.tsv]]} {
                # the test harness counts only what its job ran: make pex's CI form runs some benches extracted
                set verdict PENDING; set note "bench [dict get $row bench] not run in the extracted view in this job"
            } elseif {$n == 0} {
                set verdict FAIL; set note "missing: no measurement"
            } else {
                set verdict [expr {$wm >= 0 ? "PASS" : "FAIL"}]
                set note "worst of $n: $wcase"
            }
            set ck "[dict get $c corner] [dict get $c temp] [dict get $c vdd]"
            if {$view eq "schematic"} { dict set sval $ck [list $worst $verdict $perq] }
            if {$view eq "extracted" && [dict exists $sval $ck] && [lindex [dict get $sval $ck] 0] ne ""} {
                lassign [dict get $sval $ck] sv svd sq
                # the largest change of one case (quantity:qualifier) measured in both views
                set big ""; set bigq ""
                dict for {q mv} $perq {
                    if {![dict exists $sq $q]} continue
                    set a [lindex [dict get $sq $q] 1]; set b [lindex $mv 1]
                    if {$a == 0} continue
                    set pc [expr {100.0 * ($b - $a) / abs($a)}]
                    if {$big eq "" || abs($pc) > abs($big)} { set big $pc; set bigq $q }
                }
                set ch [expr {$big eq "" ? "change -" : [format "largest change %+.1f %% (%s)" $big $bigq]}]
                set note "schematic [fmt $sv], $ch; $note"
                lappend pairs [list $id $ck $sv $worst $ch $svd $verdict]
            }
            if {$verdict eq "FAIL"} { incr nfail }
            if {$verdict eq "PENDING"} { incr npend }
            lappend lines [list $id $view [dict get $c corner] [dict get $c temp] [dict get $c vdd] [fmt $worst] \
                               [dict get $row unit] [bound $lo $hi] [bound [dict get $row brief_min] [dict get $row brief_max]] \
                               [fmt $wm] $verdict $note]
        }
    }
}

set head {id view corner temp vdd value unit limit brief margin verdict note}
set fh [open [dict get $o -out] w]
puts $fh [join $head \t]
foreach l $lines { puts $fh [join $l \t] }
close $fh

set fmtline "%-19s %-10s %-6s %5s %5s %11s %-7s %-10s %-10s %11s %-5s %s"
puts [format $fmtline {*}$head]
foreach l $lines { puts [format $fmtline {*}$l] }
# the worst corner of each row and view (smallest margin), beside the per-corner lines above, never instead of them
set worst [dict create]
foreach l $lines {
    lassign $l id view corner temp vdd value unit limit brief m verdict
    if {![string is double -strict $m]} continue
    set k "$id $view"
    if {![dict exists $worst $k] || $m < [lindex [dict get $worst $k] 0]} { dict set worst $k [list $m "$corner $temp $vdd" $value $unit $verdict] }
}
# schematic and extracted side by side, per row and corner (lines indented: not verdict lines)
if {[llength $pairs]} {
    puts "schematic vs extracted:"
    foreach p $pairs {
        lassign $p id ck sv xv ch svd xvd
        puts [format "  %-19s %-16s %11s %-5s %11s %-5s  %s" $id $ck [fmt $sv] $svd [fmt $xv] $xvd $ch]
    }
}
puts "worst corner per row:"
dict for {k w} $worst {
    lassign $w m c v u verdict
    puts [format "  %-30s %-16s %11s %-7s margin %-10s %s" $k $c [fmt $v] $u [fmt $m] $verdict]
}
puts "check: [expr {[llength $lines] - $nfail - $npend}] PASS, $nfail FAIL, $npend PENDING of [llength $lines] (table: [file tail [dict get $o -out]])"
exit [expr {$nfail ? 1 : 0}]
