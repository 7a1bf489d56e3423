# tests/gates.tcl: the one routine that runs a gate case of tests/cases/gates.tsv (issue 16, item 4).
#
#   gates::verdict KIND GATE INPUT   -> PASS | FAIL (anything else is a result no expectation holds)
#
# Each kind calls the project's own decision code on synthetic input; no EDA tool runs, nothing is copied:
#   spec        GATE = a row id of spec/channel_spec.tsv. INPUT = tokens QUANTITY@CORNER=VALUE (corner "-" for the
#               rows with corners "none"). The tokens are written as one results file (runner::write_results, the
#               row's bench and first view, the corner's temp and supply from the row's corner sets), then
#               `tclsh sim/check.tcl -results DIR -spec spec/channel_spec.tsv -out FILE` runs as a subprocess and
#               the verdict of its line (row, view, corner) is returned.
#   drc         verify/drc.tcl: GATE count (INPUT the count a tool gave) -> drc::verdict; GATE magic_output
#               (INPUT a file of Magic's output) -> drc::verdict of drc::magic_count; GATE klayout_report (INPUT
#               a .lyrdb file, or any file in its place) -> drc::verdict of drc::klayout_count.
#   lvs         verify/lvs.tcl: INPUT {log FILE json FILE} (netgen's report and JSON) -> lvs::findings, empty = PASS.
#   guard_ring  verify/guard_ring.tcl: INPUT a ring description (gates::ring) -> guard_ring::check with the
#               script's limits (guard_ring::clear, guard_ring::reach), "" = PASS.
#   fault       verify/faults.tcl: GATE FAULT/KIND names a check of tests/cases/fault_FAULT.dict. INPUT holds the
#               synthetic output of that check (gates::fault_output); faults::observe_* and faults::classify
#               judge it: caught (the check failed for the expected finding) -> FAIL; the check passed -> PASS;
#               MISSED (failed for another finding) and ERROR are returned as they are.
# Files named in an INPUT are in tests/cases/gates/.

namespace eval gates {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable cases [file join $root tests cases gates]
    variable work [file join $root build tests gates]
    variable tclsh [info nameofexecutable]
    variable spec [file join $root spec channel_spec.tsv]
}
source [file join $gates::root sim runner.tcl]
source [file join $gates::root verify drc.tcl]
source [file join $gates::root verify lvs.tcl]
source [file join $gates::root verify guard_ring.tcl]
source [file join $gates::root verify faults.tcl]

proc gates::readfile {name} {
    variable cases
    set fh [open [file join $cases $name]]; set t [read $fh]; close $fh
    return $t
}

proc gates::spec_row {id} {
    variable spec
    foreach r [runner::read_tsv $spec] { if {[dict get $r id] eq $id} { return $r } }
    error "no row $id in [file tail $spec]"
}

# the corner dict {corner temp vdd} of a corner name in the row's corner sets ("-" for a corner-less row)
proc gates::corner_of {row name} {
    if {[dict get $row corners] eq "none"} {
        if {$name ne "-"} { error "row [dict get $row id] has no corners: use -" }
        return [dict create corner - temp - vdd -]
    }
    foreach s [split [dict get $row corners] +] {
        foreach c [runner::corner_set $s] { if {[dict get $c corner] eq $name} { return $c } }
    }
    error "corner $name is not in the corner sets [dict get $row corners] of row [dict get $row id]"
}

# tokens QUANTITY@CORNER=VALUE -> list of {quantity corner value}
proc gates::tokens {input} {
    set out {}
    foreach t $input {
        if {![regexp {^([^@=]+)@([^=]+)=(.*)$} $t -> q c v]} { error "bad token '$t' (QUANTITY@CORNER=VALUE)" }
        lappend out [list $q $c $v]
    }
    if {![llength $out]} { error "no tokens" }
    return $out
}

# results rows of the tokens for a row (bench and view of the row, or as given), in runner::write_results' format
proc gates::results_rows {row toks view {bench ""}} {
    if {$bench eq ""} { set bench [dict get $row bench] }
    set rows {}
    foreach t $toks {
        lassign $t q cn v
        set c [corner_of $row $cn]
        # a physical check writes run 0 seed 0 (bt::layout_result), a bench run 0 seed 1
        set seed [expr {[dict get $row corners] eq "none" ? 0 : 1}]
        lappend rows [list $bench $view [dict get $c corner] [dict get $c temp] [dict get $c vdd] 0 $seed $q $v [dict get $row unit]]
    }
    return $rows
}

# writes the rows as one results file in a fresh folder, runs sim/check.tcl on it; returns check.tsv's text
proc gates::run_check_tcl {rows bench view} {
    variable work; variable tclsh; variable root; variable spec
    set dir [file join $work results]
    file delete -force $dir
    file mkdir $dir
    runner::write_results [file join $dir $bench.$view.tsv] $rows
    set out [file join $work check.tsv]
    file delete $out
    # check.tcl exits 1 whenever any line fails (every other row is missing here): its table is what counts
    catch {exec $tclsh [file join $root sim check.tcl] -results $dir -spec $spec -out $out 2>@1} msg
    if {![file exists $out]} { error "sim/check.tcl wrote no table: $msg" }
    set fh [open $out]; set t [read $fh]; close $fh
    return $t
}

proc gates::spec_verdict {gate input} {
    set row [spec_row $gate]
    set view [lindex [split [dict get $row views] ,] 0]
    set toks [tokens $input]
    set corners [lsort -unique [lmap t $toks {lindex $t 1}]]
    if {[llength $corners] != 1} { error "one corner a case: $corners" }
    set c [corner_of $row [lindex $corners 0]]
    set tsv [run_check_tcl [results_rows $row $toks $view] [dict get $row bench] $view]
    set found {}
    foreach r [lrange [split [string trim $tsv] \n] 1 end] {
        lassign [split $r \t] id v corner temp vdd
        if {$id eq $gate && $v eq $view && $corner eq [dict get $c corner] && [runner_same $temp [dict get $c temp]] \
                && [runner_same $vdd [dict get $c vdd]]} {
            lappend found [lindex [split $r \t] 10]
        }
    }
    if {[llength $found] != 1} { error "check.tsv holds [llength $found] line(s) for $gate $view [dict get $c corner]" }
    return [lindex $found 0]
}
proc gates::runner_same {a b} {
    expr {[string is double -strict $a] && [string is double -strict $b] ? abs($a - $b) < 1e-6 : $a eq $b}
}

# A synthetic closed guard ring around the region box {0 0 20000 10000} (100 x 50 um): on each layer group of
# verify/guard_ring.tcl (p+ tap psubdiff, li locali, met1 metal1) four 0.34 um lines whose centre lines lie
# offset um outside the box, each long enough to meet its two neighbours. INPUT is a dict:
#   offset D          every side's centre line D um outside the box
#   left|right|top|bottom D   that side at D instead
#   gap {GROUP SIDE}  a 1 um break in the middle of that line
#   short {GROUP SIDE} that line cut back 1 um at both ends (it covers the region's side but not the corners)
#   drop {GROUP SIDE} that line left out
# returns {paint box}
proc gates::ring {input} {
    set box {0 0 20000 10000}
    lassign $box bx1 by1 bx2 by2
    set hw 34
    set d [dict create]
    foreach s {left right top bottom} {
        dict set d $s [bt::u [expr {[dict exists $input $s] ? [dict get $input $s] : [dict get $input offset]}]]
    }
    set layers {tap psubdiff li locali met1 metal1}
    set paint [dict create]
    # outer corners of the loop of centre lines
    set xl [expr {$bx1 - [dict get $d left]}]; set xr [expr {$bx2 + [dict get $d right]}]
    set yb [expr {$by1 - [dict get $d bottom]}]; set yt [expr {$by2 + [dict get $d top]}]
    foreach {g layer} $layers {
        set rects {}
        foreach s {bottom top left right} {
            set this [list $g $s]
            if {[dict exists $input drop] && [dict get $input drop] eq $this} continue
            set cut [expr {[dict exists $input short] && [dict get $input short] eq $this ? 200 : 0}]
            switch $s {
                bottom { set r [list [expr {$xl - $hw + $cut}] [expr {$yb - $hw}] [expr {$xr + $hw - $cut}] [expr {$yb + $hw}]] }
                top    { set r [list [expr {$xl - $hw + $cut}] [expr {$yt - $hw}] [expr {$xr + $hw - $cut}] [expr {$yt + $hw}]] }
                left   { set r [list [expr {$xl - $hw}] [expr {$yb - $hw + $cut}] [expr {$xl + $hw}] [expr {$yt + $hw - $cut}]] }
                right  { set r [list [expr {$xr - $hw}] [expr {$yb - $hw + $cut}] [expr {$xr + $hw}] [expr {$yt + $hw - $cut}]] }
            }
            if {[dict exists $input gap] && [dict get $input gap] eq $this} {
                lassign $r x1 y1 x2 y2
                if {$s in {bottom top}} {
                    set m [expr {($bx1 + $bx2) / 2}]
                    lappend rects [list $x1 $y1 [expr {$m - 100}] $y2] [list [expr {$m + 100}] $y1 $x2 $y2]
                } else {
                    set m [expr {($by1 + $by2) / 2}]
                    lappend rects [list $x1 $y1 $x2 [expr {$m - 100}]] [list $x1 [expr {$m + 100}] $x2 $y2]
                }
                continue
            }
            lappend rects $r
        }
        dict set paint $layer $rects
    }
    return [list $paint $box]
}

proc gates::ring_verdict {input} {
    lassign [ring $input] paint box
    set why [guard_ring::check $paint $box $guard_ring::clear $guard_ring::reach]
    return [list [expr {$why eq "" ? "PASS" : "FAIL"}] $why]
}

proc gates::lvs_verdict {input} {
    set f [lvs::findings [readfile [dict get $input log]] [readfile [dict get $input json]]]
    return [list [expr {[llength $f] ? "FAIL" : "PASS"}] $f]
}

# the fault file's check of that kind
proc gates::fault_check {gate} {
    variable root
    if {![regexp {^([^/]+)/(\S+)$} $gate -> name kind]} { error "fault gate '$gate' is not FAULT/KIND" }
    set d [faults::load_case [file join $root tests cases fault_$name.dict]]
    set cs [lsearch -all -inline -index 1 [lmap c [dict get $d checks] {list $c [dict get $c kind]}] $kind]
    if {[llength $cs] != 1} { error "fault_$name.dict has [llength $cs] check(s) of kind $kind" }
    return [lindex $cs 0 0]
}

# The synthetic output of a fault's check -> {status observed}, through faults.tcl's observe_* procs:
#   spec_row   values {QUANTITY=VALUE ...} at the check's bench, view and corner -> sim/check.tcl -> observe_spec_row;
#              or refused TEXT: sim/run.tcl exited 1 printing TEXT -> observe_bench
#   drc        klayout N magic N rules {klayout {RULE ...} magic {RULE ...}}: the lines verify/drc.tcl prints, its
#              exit code from drc::verdict -> observe_drc
#   lvs        log FILE json FILE: lvs::findings -> verify/lvs.tcl's line and exit code -> observe_script
#   guard_ring a ring (gates::ring) -> guard_ring::check -> verify/guard_ring.tcl's line and exit code -> observe_script
#   pex        rc N out FILE: verify/pex.tcl's exit code and output -> observe_script
proc gates::fault_output {c cell input} {
    set kind [dict get $c kind]
    switch -- $kind {
        spec_row {
            if {[dict exists $input refused]} { return [faults::observe_bench $c 1 [dict get $input refused]] }
            set row [spec_row [dict get $c row]]
            set view [expr {[dict exists $c view] ? [dict get $c view] : "schematic"}]
            set c0 [corner_of $row [dict get $c corner]]
            foreach k {temp vdd} { if {[dict exists $c $k] && ![runner_same [dict get $c $k] [dict get $c0 $k]]} { error "the check's $k is not the corner's" } }
            set toks [lmap qv [dict get $input values] {
                if {![regexp {^([^=]+)=(.*)$} $qv -> q v]} { error "bad value '$qv'" }
                list $q [dict get $c corner] $v
            }]
            set tsv [run_check_tcl [results_rows $row $toks $view [dict get $c bench]] [dict get $c bench] $view]
            return [faults::observe_spec_row $c $tsv]
        }
        drc {
            set out {}; set rc 0
            foreach tool {klayout magic} {
                set n [dict get $input $tool]
                lappend out "drc $cell $tool $n"
                if {[drc::verdict $n] ne "PASS"} { set rc 1 }
            }
            return [faults::observe_drc $cell $rc [join $out \n] [dict get $input rules]]
        }
        lvs {
            set log [readfile [dict get $input log]]
            set f [lvs::findings $log [readfile [dict get $input json]]]
            set line [expr {[llength $f] ? "lvs $cell FAIL: [join $f {; }]" : "lvs $cell match"}]
            return [faults::observe_script lvs [expr {[llength $f] ? 1 : 0}] $line $log]
        }
        guard_ring {
            set region [expr {[dict exists $c region] ? [dict get $c region] : "array"}]
            lassign [ring_verdict $input] v why
            set line [expr {$why eq "" ? "guard_ring $cell $region closed" : "guard_ring $cell $region FAIL: $why"}]
            return [faults::observe_script guard_ring [expr {$why eq "" ? 0 : 1}] $line]
        }
        pex {
            return [faults::observe_script pex [dict get $input rc] [string trim [readfile [dict get $input out]]]]
        }
    }
    error "no synthetic output for check kind $kind"
}

proc gates::fault_verdict {gate input} {
    set c [fault_check $gate]
    lassign [fault_output $c [faults::cellof $c] $input] status obs
    set v [faults::classify $c $status $obs 0]
    if {$v eq "caught"} { return FAIL }
    if {$status eq "pass"} { return PASS }
    return $v
}

# THE routine: one gate case -> PASS | FAIL
proc gates::verdict {kind gate input} {
    switch -- $kind {
        spec { return [spec_verdict $gate $input] }
        drc {
            switch -- $gate {
                count { return [drc::verdict $input] }
                magic_output { return [drc::verdict [drc::magic_count [readfile $input]]] }
                klayout_report { return [drc::verdict [drc::klayout_count [readfile $input]]] }
            }
            error "no drc gate $gate"
        }
        lvs { return [lindex [lvs_verdict $input] 0] }
        guard_ring { return [lindex [ring_verdict $input] 0] }
        fault { return [fault_verdict $gate $input] }
    }
    error "no gate kind $kind"
}

# the cases of gates.tsv: list of dicts {kind gate side case input expect why}
proc gates::cases {{file ""}} {
    variable root
    if {$file eq ""} { set file [file join $root tests cases gates.tsv] }
    return [runner::read_tsv $file]
}
