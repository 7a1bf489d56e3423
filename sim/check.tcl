#!/usr/bin/env tclsh
# make check: hold every measured figure against the spec table.
#   tclsh sim/check.tcl ?-results DIR? ?-spec FILE? ?-out FILE? ?-corners ci|full? ?-not-met FILE?
# One line per row, view and corner: value (worst case over runs and cases), project limit, brief figure,
# margin, PASS/FAIL, and whether spec/not_met.tsv lists the line. A row with no measurement is FAIL (missing); a
# result that is not a number is FAIL. Limits are inclusive. Exit 1 if any line is not PASS, 2 if the spec, the
# results or the not-met list cannot be read.
# Sourced (tests/run_all.tcl, tests): the procs below, nothing run.
source [file join [file dirname [info script]] runner.tcl]

namespace eval ::check {
    # A row whose brief names settings (feedback_values: "switchable between 50 and 25 kOhm") reports one case per
    # setting; each setting is held to the window and to the half of it at its own end, so a switch that is stuck
    # (both at one end) or swapped (each at the other's end) fails with both figures still inside the window.
    variable settings {feedback_values {rf25k min rf50k max}}
    variable list_head {id view corner temp vdd value limit brief measured reason}
}

proc ::check::fmt {v} {
    if {$v eq ""} { return "-" }
    if {![string is double -strict $v]} { return $v }
    return [format %.4g $v]
}

proc ::check::bound {lo hi} {
    if {$lo ne "" && $hi ne ""} { return "$lo..$hi" }
    if {$lo ne ""} { return ">=$lo" }
    if {$hi ne ""} { return "<=$hi" }
    return "-"
}

# margin >= 0 passes (limits inclusive); for a two-sided limit it is the distance to the nearer bound
proc ::check::margin {v lo hi} {
    set m {}
    if {$hi ne ""} { lappend m [expr {$hi - $v}] }
    if {$lo ne ""} { lappend m [expr {$v - $lo}] }
    if {![llength $m]} { return 0 }
    return [tcl::mathfunc::min {*}$m]
}

proc ::check::same {a b} { expr {[string is double -strict $a] && [string is double -strict $b] ? abs($a - $b) < 1e-6 : $a eq $b} }

# the bounds a case of a row is held to: the row's limits, or for a setting the half of the window at its end
proc ::check::case_bounds {id q lo hi} {
    variable settings
    if {![dict exists $settings $id]} { return [list $lo $hi] }
    set s [lindex [split $q :] 1]
    if {![dict exists $settings $id $s]} { return [list $lo $hi] }
    set mid [expr {($lo + $hi) / 2.0}]
    return [expr {[dict get $settings $id $s] eq "min" ? [list $lo $mid] : [list $mid $hi]}]
}

# the corners of a spec row: {corner temp vdd} dicts; "none" = one corner-less line
proc ::check::row_corners {row mode} {
    if {[dict get $row corners] eq "none"} { return [list [dict create corner - temp - vdd -]] }
    set corners {}
    foreach s [split [dict get $row corners] +] {
        if {$s eq "ci" && $mode eq "full"} { set s full }
        foreach c [runner::corner_set $s] {
            if {[lsearch -exact $corners $c] < 0} { lappend corners $c }
        }
    }
    return $corners
}

# Every line of the check: list of dicts {id view corner temp vdd value unit limit brief margin verdict note}, and the
# schematic/extracted pairs {id corner-key schematic extracted change sverdict xverdict}
proc ::check::evaluate {spec results mode} {
    variable settings
    set lines {}
    set pairs {}
    foreach row $spec {
        set id [dict get $row id]
        set lo [dict get $row limit_min]
        set hi [dict get $row limit_max]
        set sval [dict create]
        foreach c [row_corners $row $mode] {
            foreach view [split [dict get $row views] ,] {
                set worst ""; set wm ""; set wcase ""; set n 0; set perq [dict create]; set bad {}
                foreach r $results {
                    set q [dict get $r quantity]
                    if {$q ne $id && ![string match "$id:*" $q]} continue
                    if {[dict get $r view] ne $view} continue
                    set rc [regsub {_mm$} [dict get $r corner] {}]
                    if {$rc ne [dict get $c corner] || ![same [dict get $r temp] [dict get $c temp]] || ![same [dict get $r vdd] [dict get $c vdd]]} continue
                    set v [dict get $r value]
                    if {![string is double -strict $v]} { lappend bad "$q '$v'"; continue }
                    incr n
                    lassign [case_bounds $id $q $lo $hi] clo chi
                    set m [margin $v $clo $chi]
                    if {![dict exists $perq $q] || $m < [lindex [dict get $perq $q] 0]} { dict set perq $q [list $m $v] }
                    if {$wm eq "" || $m < $wm} {
                        set wm $m; set worst $v
                        set wcase "[dict get $r bench] $q run [dict get $r run] seed [dict get $r seed]"
                    }
                }
                set lack {}
                if {$n && [dict exists $settings $id]} {
                    foreach s [dict keys [dict get $settings $id]] { if {![dict exists $perq $id:$s]} { lappend lack $s } }
                }
                if {[llength $bad]} {
                    set verdict FAIL; set note "not a number: [join $bad {, }]"
                } elseif {$n == 0} {
                    set verdict FAIL; set note "missing: no measurement"
                } elseif {[llength $lack]} {
                    set verdict FAIL; set note "missing setting: [join $lack {, }]"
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
                lappend lines [dict create id $id view $view corner [dict get $c corner] temp [dict get $c temp] \
                                   vdd [dict get $c vdd] value [fmt $worst] unit [dict get $row unit] limit [bound $lo $hi] \
                                   brief [bound [dict get $row brief_min] [dict get $row brief_max]] margin [fmt $wm] \
                                   verdict $verdict note $note]
            }
        }
    }
    return [list $lines $pairs]
}

# ---------------------------------------------------------------- the not-met list (spec/not_met.tsv)
# one line of the check or of the list, numbers normalised (1.8 and 1.80 are one supply)
proc ::check::key {d} {
    set k [list [dict get $d id] [dict get $d view] [dict get $d corner]]
    foreach f {temp vdd} { set v [dict get $d $f]; lappend k [expr {[string is double -strict $v] ? [format %g $v] : $v}] }
    return [join $k " "]
}

proc ::check::not_met_read {file} {
    variable list_head
    set fh [open $file]; set first ""
    while {[gets $fh l] >= 0} { if {![string match #* $l] && [string trim $l] ne ""} { set first $l; break } }
    close $fh
    if {[split $first \t] ne $list_head} { error "$file: header is not '[join $list_head { }]'" }
    return [runner::read_tsv $file]
}

# the list's own faults: a line that names no line of the spec (row, view, a corner of the row's sets or of the
# full set), limits or brief figures that are not the spec's, no reason, no place of measurement, a value that is
# neither a number nor "-" (never measured), a line twice
proc ::check::not_met_problems {notmet spec} {
    set problems {}
    set byid [dict create]
    foreach r $spec { dict set byid [dict get $r id] $r }
    set seen {}
    foreach l $notmet {
        set k [key $l]
        set where "spec/not_met.tsv '$k'"
        if {$k in $seen} { lappend problems "$where: listed twice"; continue }
        lappend seen $k
        set id [dict get $l id]
        if {![dict exists $byid $id]} { lappend problems "$where: no spec row $id"; continue }
        set row [dict get $byid $id]
        if {[dict get $l view] ni [split [dict get $row views] ,]} { lappend problems "$where: $id has no view [dict get $l view]"; continue }
        set ok 0
        foreach mode {ci full} {
            foreach c [row_corners $row $mode] {
                if {[dict get $c corner] eq [dict get $l corner] && [same [dict get $c temp] [dict get $l temp]] && [same [dict get $c vdd] [dict get $l vdd]]} { set ok 1 }
            }
        }
        if {!$ok} { lappend problems "$where: not a corner of $id" }
        foreach {k want} [list limit [bound [dict get $row limit_min] [dict get $row limit_max]] \
                              brief [bound [dict get $row brief_min] [dict get $row brief_max]]] {
            if {[dict get $l $k] ne $want} { lappend problems "$where: $k '[dict get $l $k]' is not the spec's '$want'" }
        }
        if {[dict get $l value] ne "-" && ![string is double -strict [dict get $l value]]} { lappend problems "$where: value '[dict get $l value]' is not a number or -" }
        foreach k {measured reason} { if {[string trim [dict get $l $k]] eq ""} { lappend problems "$where: no $k" } }
    }
    return $problems
}

# status of each check line against the list: pass, FAIL (not listed), not-met (listed), MET-LISTED (passes but listed)
proc ::check::status {line listed} {
    set v [dict get $line verdict]
    if {$listed} { return [expr {$v eq "PASS" ? "MET-LISTED" : "not-met"}] }
    return [expr {$v eq "PASS" ? "pass" : "FAIL"}]
}

# make test's count of check lines against the list: dict passed failed notmet (counts), report (lines to print) and
# problems (the list's own faults, counted among the failed).
# A FAIL the list holds is not met; a FAIL it does not hold, a listed line that passes, and each fault of the list
# are failures.
proc ::check::count {lines notmet spec} {
    set listed [lmap l $notmet {key $l}]
    set n [dict create passed 0 failed 0 notmet 0]
    set rows [dict create]
    foreach l $lines {
        set st [status $l [expr {[key $l] in $listed}]]
        switch $st { pass { dict incr n passed } FAIL - MET-LISTED { dict incr n failed } not-met { dict incr n notmet } }
        set tag [dict get {pass PASS FAIL FAIL not-met not-met MET-LISTED "MET: remove it from spec/not_met.tsv"} $st]
        dict lappend rows "[dict get $l id] [dict get $l view]" "[dict get $l corner]:$tag"
    }
    set report {}
    dict for {row vs} $rows { lappend report [format "%-34s %s" "check $row" [join $vs " "]] }
    set problems [not_met_problems $notmet $spec]
    foreach p $problems {
        dict incr n failed
        lappend report "check not_met.tsv FAILED: $p"
    }
    dict set n report $report
    dict set n problems $problems
    return $n
}

proc ::check::main {argv} {
    set o [dict create -results [file join $runner::build results] -spec [file join $runner::root spec channel_spec.tsv] \
               -out [file join $runner::build check.tsv] -corners ci -not-met [file join $runner::root spec not_met.tsv]]
    foreach {k v} $argv {
        if {![dict exists $o $k]} { puts stderr "check.tcl: unknown option $k"; return 2 }
        dict set o $k $v
    }
    if {[dict get $o -corners] ni {ci full}} { puts stderr "check.tcl: -corners is ci or full"; return 2 }
    if {[catch {
        set spec [runner::read_tsv [dict get $o -spec]]
        set results {}
        foreach f [lsort [glob -nocomplain -directory [dict get $o -results] *.tsv]] {
            set rows [runner::read_tsv $f]
            foreach r $rows {
                foreach k {bench view corner temp vdd run seed quantity value unit} {
                    if {![dict exists $r $k]} { error "[file tail $f]: not in the results format (no column $k)" }
                }
            }
            lappend results {*}$rows
        }
        set notmet [expr {[dict get $o -not-met] eq "" ? {} : [not_met_read [dict get $o -not-met]]}]
    } msg]} {
        puts stderr "check.tcl: $msg"
        return 2
    }
    lassign [evaluate $spec $results [dict get $o -corners]] lines pairs
    set listed [lmap l $notmet {key $l}]

    set head {id view corner temp vdd value unit limit brief margin verdict listed note}
    set fh [open [dict get $o -out] w]
    puts $fh [join $head \t]
    set fmtline "%-19s %-10s %-6s %5s %5s %11s %-7s %-10s %-10s %11s %-5s %-6s %s"
    puts [format $fmtline {*}$head]
    foreach l $lines {
        set isl [expr {[key $l] in $listed}]
        dict set l listed [expr {$isl ? "listed" : "-"}]
        puts $fh [join [lmap k $head {dict get $l $k}] \t]
        puts [format $fmtline {*}[lmap k $head {dict get $l $k}]]
    }
    close $fh
    # the worst corner of each row and view (smallest margin), beside the per-corner lines above, never instead of them
    set worst [dict create]
    foreach l $lines {
        set m [dict get $l margin]
        if {![string is double -strict $m]} continue
        set k "[dict get $l id] [dict get $l view]"
        if {![dict exists $worst $k] || $m < [lindex [dict get $worst $k] 0]} {
            dict set worst $k [list $m "[dict get $l corner] [dict get $l temp] [dict get $l vdd]" [dict get $l value] [dict get $l unit] [dict get $l verdict]]
        }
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
    # counted as make test counts them (the faults of the list among the failed)
    set n [count $lines $notmet $spec]
    foreach p [dict get $n problems] { puts "check: $p" }
    puts "check: [dict get $n passed] PASS, [dict get $n notmet] not met (FAIL listed in [file tail [dict get $o -not-met]]),\
          [dict get $n failed] failed (FAIL not listed, PASS but listed, faults of the list), of [llength $lines] lines\
          (table: [file tail [dict get $o -out]])"
    set npass [llength [lsearch -all -exact [lmap l $lines {dict get $l verdict}] PASS]]
    return [expr {$npass == [llength $lines] ? 0 : 1}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::check::main $::argv]
}
