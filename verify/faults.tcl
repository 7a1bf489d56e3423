#!/usr/bin/env tclsh
# verify/faults.tcl: the planted-fault suite (issue 8; `make faults`).
#
#   tclsh verify/faults.tcl [-cases DIR] [-only NAME,NAME] [-j N] [-work DIR] [-root DIR] [-tsv FILE]
#   (-root: the design to copy, default this repository; -tsv: the table as TSV, default WORK/faults.tsv)
#
# For every fault file DIR/fault_<name>.dict (default tests/cases/) and once for the unfaulted design ("clean"):
#   1. copy the design sources (xschem sim spec layout verify analysis views tests/cases Makefile; never build/)
#      into WORK/<name>/ (default build/faults/<name>/);
#   2. apply the fault's "pre" edits (schematic substitutions, a diff of a layout generator, ...);
#   3. if a check needs a layout: build it with layout/dac8.tcl inside the copy (BT_LAYOUT_DIR=copy/build/layout);
#   4. apply the "post" edits (edits of the generated .mag, schematic edits after the layout was drawn);
#   5. run each check inside the copy and classify it:
#        fault copy: caught = the check FAILED (not crashed) and its finding matches the expected finding;
#        clean copy: every check that any fault uses must PASS (a check that always fails is caught here).
#      Nothing is pending: a check whose bench or flow is missing crashes, and that is an ERROR.
# Prints one table row per fault and check: fault, check, expected finding, observed finding, caught.
# Exit 1 if a fault edit did not apply, a fault went uncaught, a check crashed, or a clean check failed.
#
# Fault files are Tcl dicts (see doc/faults.md) after three '#' lines, the deliberate-test-bug header every planted
# bug carries (plant_header: what planted it, what it breaks, what catches it); a file without them is refused.
#   name    fault name (= file name fault_<name>.dict)
#   what    one line: the fault
#   edits   list of edits, each a dict with kind and stage (pre|post, default pre):
#     subst   file F (relative to the copy), re REGEXP, sub SUBSPEC, count N (matches required, default 1)
#     append  file F, text TEXT (appended as lines)
#     patch   file F: a unified diff (relative to the copy, e.g. tests/cases/x.patch), applied with patch -p1; it
#             starts with the planted-test-bug lines (plant_header) and every hunk must apply without offset or fuzz
#     scale   file F (xschem schematic), inst NAME, prop P, factor X: property P of instance NAME times X
#     mag_short  file F.mag (relative to the layout dir), layer L: bridge the two closest vertical L segments
#                that overlap over at least 1 um with a rectangle of L (a short between two routed nets)
#     mag_open   file F.mag, layer L: delete the longest vertical L segment (an open in a routed net)
#   checks  list of checks, each a dict with kind, expect (regexp on the observed finding), finding (the expected
#           finding in words, for the table):
#     spec_row   bench B, row ID, corner C temp T vdd V, view (schematic): runs B at that corner in the copy
#                with sim/run.tcl, then sim/check.tcl on the copy's results; observed "ID C value unit VERDICT"
#     drc        cell (dac8): verify/drc.tcl; observed "klayout N [rules]; magic N [rules]"
#     lvs        cell (dac8): verify/lvs.tcl; observed = the script's finding
#     guard_ring cell (dac8), region (array): verify/guard_ring.tcl; observed = the script's finding
#     pex        cell (dac8): verify/pex.tcl dac8 (Magic extraction of the DAC, then netgen of the extracted netlist
#                against the schematic, then the device audit); observed = the script's finding
#     script     file S, args: any Tcl script in the copy that prints "FAIL: finding" and exits 1, or exits 0
#                (used by tests/test_faults.tcl on a tiny design)
#   The layout the checks see is the copy's own dac8, built by layout/dac8.tcl after the pre edits.
# Running a check (run_check) and judging what it printed are apart: the observe_* procs turn a check's output
# into {status observed} and classify gives the verdict; tests/gates.tcl calls those on synthetic output.

namespace eval ::faults {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable sources {xschem sim spec layout verify analysis views tests/cases Makefile}
    variable tclsh [info nameofexecutable]
    variable layout_kinds {drc lvs guard_ring pex}
    variable check_kinds {spec_row drc lvs guard_ring pex script}
}

source [file join $::faults::root sim kit.tcl]
proc ::faults::pdk {} { file dirname [::kit::dir] }

proc ::faults::readfile {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc ::faults::writefile {f t} { set fh [open $f w]; puts -nonewline $fh $t; close $fh }

# ---------------------------------------------------------------- fault files
proc ::faults::load_case {file} {
    set t [readfile $file]
    set why [plant_header $t]
    if {$why ne ""} { error "[file tail $file]: not a planted test bug ($why)" }
    # the '#' lines at the top (the header, any comment after it) are not part of the dict
    set l [split $t \n]
    while {[llength $l] && [string match #* [lindex $l 0]]} { set l [lrange $l 1 end] }
    set d [join $l \n]
    if {[catch {dict size $d}]} { error "[file tail $file]: not a Tcl dict" }
    foreach k {name what edits checks} {
        if {![dict exists $d $k]} { error "[file tail $file]: no key '$k'" }
    }
    set want [regsub {^fault_} [file rootname [file tail $file]] {}]
    if {[dict get $d name] ne $want} { error "[file tail $file]: name '[dict get $d name]' is not '$want'" }
    if {![llength [dict get $d checks]]} { error "[file tail $file]: no checks" }
    foreach e [dict get $d edits] {
        if {![dict exists $e kind]} { error "[file tail $file]: an edit without kind" }
        switch -- [dict get $e kind] {
            subst { set need {file re sub} }
            patch { set need {file} }
            append { set need {file text} }
            scale { set need {file inst prop factor} }
            mag_short - mag_open { set need {file layer} }
            default { error "[file tail $file]: unknown edit kind '[dict get $e kind]'" }
        }
        foreach k $need { if {![dict exists $e $k]} { error "[file tail $file]: [dict get $e kind] edit without '$k'" } }
        if {[dict exists $e stage] && [dict get $e stage] ni {pre post}} { error "[file tail $file]: stage must be pre or post" }
    }
    foreach c [dict get $d checks] {
        foreach k {kind expect finding} { if {![dict exists $c $k]} { error "[file tail $file]: a check without '$k'" } }
        if {[dict get $c kind] ni $::faults::check_kinds} { error "[file tail $file]: unknown check kind '[dict get $c kind]'" }
        # nothing is pending: a check runs, or its missing bench or flow is an ERROR
        if {[dict exists $c waits]} { error "[file tail $file]: 'waits' is not supported: every check runs (a missing bench is an ERROR)" }
        if {[catch {regexp -- [dict get $c expect] ""}]} { error "[file tail $file]: bad expect regexp" }
    }
    return $d
}

proc ::faults::cases {dir {only {}}} {
    set out {}
    foreach f [lsort [glob -nocomplain -directory $dir fault_*.dict]] {
        set d [load_case $f]
        if {[llength $only] && [dict get $d name] ni $only} continue
        lappend out $d
    }
    return $out
}

# the checks the clean copy runs: every distinct check of the faults, without its expectation
proc ::faults::clean_checks {cases} {
    set seen [dict create]
    foreach d $cases {
        foreach c [dict get $d checks] {
            set k [dict remove $c expect finding]
            set key [lsort -stride 2 -index 0 $k]
            if {![dict exists $seen $key]} { dict set seen $key $k }
        }
    }
    return [dict values $seen]
}

# ---------------------------------------------------------------- copy and edits
proc ::faults::copy_design {src dest} {
    variable sources
    file delete -force $dest
    file mkdir $dest
    foreach s $sources {
        set from [file join $src $s]
        if {![file exists $from]} continue
        file mkdir [file dirname [file join $dest $s]]
        file copy $from [file join $dest $s]
    }
}

# vertical rectangles of LAYER in a .mag text: list of {lineno x1 y1 x2 y2}
proc ::faults::mag_rects {text layer} {
    set out {}; set in 0; set n -1
    foreach ln [split $text \n] {
        incr n
        if {[regexp {^<< (\S+) >>} $ln -> l]} { set in [expr {$l eq $layer}]; continue }
        if {[regexp {^(use|<<)} $ln]} { set in 0 }
        if {$in && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $ln -> a b c e]} { lappend out [list $n $a $b $c $e] }
    }
    return $out
}

# The first lines every planted test bug (fault file or patch) carries: "" when present, else what is missing.
proc ::faults::plant_header {text} {
    set l [split $text \n]
    set want {
        {^# Deliberate test bug: planted in a copy of \S.* by \S.*, never in the product\.$}
        {^# Breaks: \S}
        {^# Caught by: \S}
    }
    foreach re $want ln [lrange $l 0 2] {
        if {![regexp -- $re $ln]} { return "line [expr {[lsearch -exact $want $re] + 1}] is not /$re/" }
    }
    return ""
}

# a unified diff (its paths one level deep, a/ b/) applied to the copy with patch; every hunk must apply exactly
proc ::faults::apply_patch {copy pfile} {
    if {![file exists $pfile]} { error "patch: no file $pfile" }
    set why [plant_header [readfile $pfile]]
    if {$why ne ""} { error "patch [file tail $pfile]: not a planted test bug ($why)" }
    if {[catch {exec patch -p1 --batch --forward --fuzz=0 --no-backup-if-mismatch -d $copy -i $pfile 2>@1} out]} {
        error "patch [file tail $pfile] did not apply: [string trim $out]"
    }
    if {[regexp -nocase {offset|fuzz|FAILED|ignored} $out]} { error "patch [file tail $pfile] did not apply exactly: [string trim $out]" }
    return "[file tail $pfile]: [llength [regexp -all -inline -line {^patching file} $out]] file(s) patched"
}

# apply one edit inside the copy; returns a one-line description; error when it did not apply
proc ::faults::apply_edit {copy laydir e} {
    set kind [dict get $e kind]
    switch -- $kind {
        patch {
            # file: the diff, relative to the copy (the copy holds tests/cases)
            return [apply_patch $copy [file join $copy [dict get $e file]]]
        }
        subst - append {
            set f [file join $copy [dict get $e file]]
            if {![file exists $f]} { error "edit: no file [dict get $e file] in the copy" }
            set t [readfile $f]
            if {$kind eq "append"} {
                if {![string match *\n $t]} { append t \n }
                append t [string trimright [dict get $e text] \n] \n
                writefile $f $t
                return "appended [llength [split [string trim [dict get $e text]] \n]] line(s) to [dict get $e file]"
            }
            set want [expr {[dict exists $e count] ? [dict get $e count] : 1}]
            set n [regsub -all -- [dict get $e re] $t [dict get $e sub] t2]
            if {$n != $want} { error "edit: /[dict get $e re]/ matched $n time(s) in [dict get $e file], expected $want" }
            writefile $f $t2
            return "[dict get $e file]: $n substitution(s)"
        }
        scale {
            # one instance's numeric property times factor, in an xschem schematic (name=INST ... PROP=value)
            set f [file join $copy [dict get $e file]]
            if {![file exists $f]} { error "edit: no file [dict get $e file] in the copy" }
            set t [readfile $f]
            set inst [dict get $e inst]; set prop [dict get $e prop]
            set qi [regsub -all {[][\\.*+?(){}^$|]} $inst {\\&}]
            set re [format {\{name=%s\s[^\}]*\m%s=([0-9.eE+-]+)} $qi $prop]
            set hits [regexp -all -indices -inline -- $re $t]
            if {[llength $hits] != 2} { error "edit: instance $inst with $prop= found [expr {[llength $hits] / 2}] time(s) in [dict get $e file], expected 1" }
            lassign [lindex $hits 1] a b
            set old [string range $t $a $b]
            set new [format %.6g [expr {$old * [dict get $e factor]}]]
            writefile $f [string replace $t $a $b $new]
            return "[dict get $e file]: $inst $prop $old -> $new"
        }
        mag_short - mag_open {
            set f [file join $laydir [dict get $e file]]
            if {![file exists $f]} { error "edit: no layout [dict get $e file] in [file tail $laydir]" }
            set t [readfile $f]
            set lines [split $t \n]
            set layer [dict get $e layer]
            # vertical segments: taller than wide
            set vs {}
            foreach r [mag_rects $t $layer] {
                lassign $r n a b c d
                if {$d - $b > 2 * ($c - $a)} { lappend vs $r }
            }
            if {![llength $vs]} { error "edit: no vertical $layer segment in [dict get $e file]" }
            if {$kind eq "mag_open"} {
                set best [lindex [lsort -integer -decreasing -command {apply {{p q} {
                    expr {([lindex $p 4] - [lindex $p 2]) - ([lindex $q 4] - [lindex $q 2])}}}} $vs] 0]
                lassign $best n a b c d
                set lines [lreplace $lines $n $n]
                writefile $f [join $lines \n]
                return "[dict get $e file]: $layer segment x [expr {$a/200.0}]..[expr {$c/200.0}] y [expr {$b/200.0}]..[expr {$d/200.0}] um removed"
            }
            # short: the closest pair of distinct vertical segments overlapping in y by >= 1 um (200 units)
            set best ""; set bg 1e9
            foreach p $vs {
                lassign $p n1 a1 b1 c1 d1
                foreach q $vs {
                    lassign $q n2 a2 b2 c2 d2
                    if {$a2 <= $c1} continue
                    set ov [expr {min($d1, $d2) - max($b1, $b2)}]
                    if {$ov < 200} continue
                    set g [expr {$a2 - $c1}]
                    if {$g < $bg} { set bg $g; set best [list $c1 $a2 [expr {(max($b1, $b2) + min($d1, $d2)) / 2}] $a1 $c2] }
                }
            }
            if {$best eq ""} { error "edit: no two overlapping vertical $layer segments in [dict get $e file]" }
            lassign $best x1 x2 ym a1 c2
            set rect "rect $a1 [expr {$ym - 34}] $c2 [expr {$ym + 34}]"
            set at [lsearch -exact $lines "<< $layer >>"]
            set lines [linsert $lines [expr {$at + 1}] $rect]
            writefile $f [join $lines \n]
            return "[dict get $e file]: $layer bridge x [expr {$a1/200.0}]..[expr {$c2/200.0}] um at y [expr {$ym/200.0}] um"
        }
    }
}

# ---------------------------------------------------------------- checks
# run a command in the copy; returns {rc output}
proc ::faults::run_in {copy args} {
    set old [pwd]; cd $copy
    set rc [catch {exec {*}$args 2>@1} out opts]
    cd $old
    # exec appends its own line to the output of a command that exited non-zero: take the real exit code
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 99}]
        regsub {\n?child process exited abnormally$} $out {} out
    }
    return [list $rc [string trim $out]]
}

# the cell a layout check runs on (the copy builds dac8)
proc ::faults::cellof {c} {
    return [expr {[dict exists $c cell] ? [dict get $c cell] : "dac8"}]
}

proc ::faults::check_label {c} {
    switch -- [dict get $c kind] {
        spec_row { return "spec [dict get $c row] [dict get $c corner] ([dict get $c bench][expr {[dict exists $c view] && [dict get $c view] ne "schematic" ? ", [dict get $c view]" : ""}])" }
        drc { return "drc (klayout+magic)" }
        lvs { return "lvs" }
        guard_ring { return "guard_ring [expr {[dict exists $c region] ? [dict get $c region] : "array"}]" }
        pex { return "pex dac8 (extracted netlist vs schematic)" }
        script { return "script [file tail [dict get $c file]]" }
    }
}

# ---------------------------------------------------------------- observations and verdicts
# What a check printed -> {status observed}; status pass | fail | crash. No tool runs here.

# spec_row, the bench run: sim/run.tcl's exit code and output -> "" when it ran, else {status observed}.
# The runner refusing a run whose operating point is not physical or not settled (sim/derive.tcl, op_sane) is the
# row's verdict on the circuit (no figure of the run can be trusted), not a crash of the tools.
proc ::faults::observe_bench {c rc out} {
    if {$rc && [regexp {operating point (not physical or not settled) \(([^)]*)\)} $out -> what why]} {
        return [list fail "[dict get $c row] [dict get $c corner] - FAIL: operating point $what ($why)"]
    }
    if {$rc} { return [list crash "bench [dict get $c bench] crashed: [lindex [split $out \n] end]"] }
    return ""
}

# spec_row, the verdict: the text of the table sim/check.tcl wrote (check.tsv) -> the row's line at the corner
proc ::faults::observe_spec_row {c tsv} {
    set view [expr {[dict exists $c view] ? [dict get $c view] : "schematic"}]
    foreach k {temp vdd} d {27 1.80} { if {![dict exists $c $k]} { dict set c $k $d } }
    set head {}
    foreach ln [split $tsv \n] {
        set f [split $ln \t]
        if {$head eq ""} { set head $f; continue }
        if {[llength $f] != [llength $head]} continue
        set r [dict create]; foreach k $head v $f { dict set r $k $v }
        if {[dict get $r id] ne [dict get $c row] || [dict get $r view] ne $view || [dict get $r corner] ne [dict get $c corner]} continue
        if {abs([dict get $r temp] - [dict get $c temp]) > 1e-6 || abs([dict get $r vdd] - [dict get $c vdd]) > 1e-6} continue
        set obs "[dict get $r id] [dict get $r corner] [dict get $r value] [dict get $r unit] [dict get $r verdict] (limit [dict get $r limit])"
        if {[dict get $r value] eq "-"} { return [list crash "$obs: [dict get $r note]"] }
        return [list [expr {[dict get $r verdict] eq "PASS" ? "pass" : "fail"}] $obs]
    }
    return [list crash "no line for [dict get $c row] [dict get $c corner] in check.tsv"]
}

# drc: verify/drc.tcl's exit code and output, and the rule names of each tool's report (dict tool -> list)
proc ::faults::observe_drc {cell rc out rules} {
    set obs {}; set tot 0
    foreach tool {klayout magic} {
        if {![regexp "drc $cell $tool (\\d+)" $out -> n]} { return [list crash "drc $tool gave no count: [lindex [split $out \n] end]"] }
        incr tot $n
        set r [expr {$n > 0 && [dict exists $rules $tool] ? [lsort -unique [dict get $rules $tool]] : {}}]
        lappend obs "$tool $n[expr {[llength $r] ? " \[[join $r {, }]\]" : ""}]"
    }
    set obs [join $obs "; "]
    if {$rc == 0 && $tot == 0} { return [list pass $obs] }
    if {$rc == 1 && $tot > 0} { return [list fail $obs] }
    return [list crash "drc exit $rc with $obs"]
}

# lvs, guard_ring, pex, script: the script's exit code and output (its last line holds "FAIL: finding"); for lvs
# netgen's report text (nlog, "" when none), whose final verdict and unmatched pins are added to the finding
proc ::faults::observe_script {kind rc out {nlog ""}} {
    set last [lindex [split $out \n] end]
    # a script that could not do its work (no layout, no report, no netlist) has crashed, not failed
    set crashy {no layout|wrote no|no subcell|schematic netlist:|no such file|couldn't|invalid command|can't read}
    if {$rc == 0} { return [list pass $last] }
    if {$rc == 1 && [regexp {FAIL: (.*)$} $last -> why] && ![regexp -nocase $crashy $why]} {
        if {$kind eq "lvs" && $nlog ne ""} {
            if {[regexp {Final result: ([^\n]*)} $nlog -> fr] && [string first $fr $why] < 0} { append why "; netgen: $fr" }
            foreach {- p} [regexp -all -inline -line {^(\S+)\s+\|\(no matching pin\)} $nlog] { append why "; layout pin $p unmatched" }
        }
        return [list fail $why]
    }
    return [list crash "exit $rc: $last"]
}

# the verdict on one observation. A fault's check: caught (failed, and the finding matches expect), MISSED
# (passed, or failed for another finding) or ERROR (crashed). The clean design's check: pass, FAIL or ERROR.
proc ::faults::classify {c status obs clean} {
    if {$status eq "crash"} { return ERROR }
    if {$clean} { return [expr {$status eq "pass" ? "pass" : "FAIL"}] }
    return [expr {$status eq "fail" && [regexp -- [dict get $c expect] $obs] ? "caught" : "MISSED"}]
}

# ---------------------------------------------------------------- checks
# runs one check in the copy; returns {status observed}
proc ::faults::run_check {copy c} {
    variable tclsh
    set kind [dict get $c kind]
    switch -- $kind {
        spec_row {
            set view [expr {[dict exists $c view] ? [dict get $c view] : "schematic"}]
            foreach k {temp vdd} d {27 1.80} { if {![dict exists $c $k]} { dict set c $k $d } }
            file delete -force [file join $copy build results]
            lassign [run_in $copy $tclsh sim/run.tcl -bench [dict get $c bench] -corner [dict get $c corner] \
                         -temp [dict get $c temp] -vdd [dict get $c vdd] -view $view] rc out
            set r [observe_bench $c $rc $out]
            if {$r ne ""} { return $r }
            set tsv [file join $copy build check.tsv]
            file delete $tsv
            run_in $copy $tclsh sim/check.tcl -results [file join $copy build results] -out $tsv
            if {![file exists $tsv]} { return [list crash "sim/check.tcl wrote no table"] }
            return [observe_spec_row $c [readfile $tsv]]
        }
        drc {
            set cell [cellof $c]
            lassign [run_in $copy $tclsh verify/drc.tcl $cell] rc out
            set vdir [file join $copy build layout verify $cell]
            set rules [dict create klayout {} magic {}]
            if {[file exists [file join $vdir $cell.lyrdb]]} {
                foreach {- r} [regexp -all -inline {<category>'?([^<'\s][^<']*)'?</category>} [readfile [file join $vdir $cell.lyrdb]]] { dict lappend rules klayout $r }
            }
            if {[file exists [file join $vdir magic_drc.txt]]} {
                foreach ln [split [readfile [file join $vdir magic_drc.txt]] \n] {
                    if {$ln ne "" && ![string match " *" $ln]} { dict lappend rules magic [string trim $ln] }
                }
            }
            return [observe_drc $cell $rc $out $rules]
        }
        lvs - guard_ring - pex - script {
            set cell [cellof $c]
            switch -- $kind {
                lvs { set cmd [list verify/lvs.tcl $cell] }
                guard_ring { set cmd [list verify/guard_ring.tcl $cell [expr {[dict exists $c region] ? [dict get $c region] : "array"}]] }
                pex { set cmd [list verify/pex.tcl $cell] }
                script { set cmd [list [dict get $c file] {*}[expr {[dict exists $c args] ? [dict get $c args] : {}}]] }
            }
            lassign [run_in $copy $tclsh {*}$cmd] rc out
            set nlog [file join $copy build layout verify $cell netgen.log]
            return [observe_script $kind $rc $out [expr {$kind eq "lvs" && [file exists $nlog] ? [readfile $nlog] : ""}]]
        }
    }
}

# ---------------------------------------------------------------- one unit (a fault or the clean design)
# returns a list of rows {fault check expected observed verdict}; verdict caught | MISSED | pass | FAIL | ERROR
proc ::faults::run_unit {src work d clean} {
    variable layout_kinds
    set name [dict get $d name]
    set copy [file join $work $name]
    copy_design $src $copy
    set laydir [file join $copy build layout]
    set saved [array get ::env]
    set ::env(BT_LAYOUT_DIR) $laydir
    set rows {}
    set log {}
    try {
        set checks [dict get $d checks]
        set need_layout 0
        foreach c $checks {
            if {[dict get $c kind] in $layout_kinds} { set need_layout 1 }
        }
        foreach stage {pre post} {
            if {$stage eq "post" && $need_layout} {
                lappend log [build_layout $copy $laydir]
            }
            foreach e [dict get $d edits] {
                set st [expr {[dict exists $e stage] ? [dict get $e stage] : "pre"}]
                if {$st ne $stage} continue
                if {$st eq "post" && [string match mag_* [dict get $e kind]] && !$need_layout} continue
                lappend log [apply_edit $copy $laydir $e]
            }
        }
        foreach c $checks {
            set exp [expr {$clean ? "passes" : [dict get $c finding]}]
            lassign [run_check $copy $c] status obs
            lappend rows [list $name [check_label $c] $exp $obs [classify $c $status $obs $clean]]
        }
    } on error {msg} {
        lappend rows [list $name - "fault planted" "could not plant or build: $msg" ERROR]
    } finally {
        array unset ::env
        array set ::env $saved
    }
    writefile [file join $copy faults.log] [join $log \n]\n
    return $rows
}

proc ::faults::build_layout {copy laydir} {
    file mkdir $laydir
    set rc [file join [pdk] sky130A libs.tech magic sky130A.magicrc]
    set top dac8
    lassign [run_in $copy magic -dnull -noconsole -rcfile $rc layout/dac8.tcl] r out
    writefile [file join $copy build layout.log] $out
    if {![file exists [file join $laydir $top.gds]] || ![regexp "LAYOUT $top: done" $out]} {
        error "layout build of $top failed: [lindex [split $out \n] end]"
    }
    return "layout $top built"
}

# ---------------------------------------------------------------- table
proc ::faults::table {rows} {
    set w {5 5 8 8 6}
    set head {fault check expected observed caught}
    foreach r [concat [list $head] $rows] {
        set i 0
        foreach f $r { lset w $i [expr {min(max([lindex $w $i], [string length $f]), 70)}]; incr i }
    }
    set out {}
    foreach r [concat [list $head] $rows] {
        set cells {}
        set i 0
        foreach f $r {
            if {[string length $f] > 70} { set f "[string range $f 0 66]..." }
            lappend cells [format "%-*s" [lindex $w $i] $f]; incr i
        }
        lappend out [string trimright [join $cells "  "]]
    }
    return [join $out \n]
}

# full observed findings (the table cuts them), then counts; returns the exit code
proc ::faults::report {rows} {
    foreach r $rows { if {[string length [lindex $r 3]] > 70} { puts "  [lindex $r 0] / [lindex $r 1]: [lindex $r 3]" } }
    puts [table $rows]
    set n [dict create]
    foreach v {caught MISSED pass FAIL ERROR} { dict set n $v 0 }
    foreach r $rows { dict incr n [lindex $r 4] }
    puts "faults: [dict get $n caught] caught, [dict get $n MISSED] missed; clean checks: [dict get $n pass] passed, [dict get $n FAIL] failed; [dict get $n ERROR] error(s)"
    set bad [expr {[dict get $n MISSED] + [dict get $n FAIL] + [dict get $n ERROR]}]
    return [expr {$bad ? 1 : 0}]
}

# ---------------------------------------------------------------- main
proc ::faults::main {argv} {
    variable root; variable tclsh
    ::kit::refuse_or_go faults.tcl
    set o [dict create -cases [file join $root tests cases] -only "" -j 2 -work "" -root $root -unit "" -tsv ""]
    if {[llength $argv] % 2} { puts stderr "usage: faults.tcl ?-cases DIR? ?-only A,B? ?-j N? ?-work DIR? ?-root DIR?"; exit 2 }
    foreach {k v} $argv {
        if {![dict exists $o $k]} { puts stderr "faults.tcl: unknown option $k"; exit 2 }
        dict set o $k $v
    }
    set src [file normalize [dict get $o -root]]
    set work [expr {[dict get $o -work] eq "" ? [file join $root build faults] : [file normalize [dict get $o -work]]}]
    set tsv [expr {[dict get $o -tsv] eq "" ? [file join $work faults.tsv] : [dict get $o -tsv]}]
    set only [split [dict get $o -only] ,]
    if {[catch {set cases [cases [file normalize [dict get $o -cases]] $only]} msg]} { puts stderr "faults.tcl: $msg"; exit 2 }
    if {![llength $cases]} { puts stderr "faults.tcl: no fault files"; exit 2 }
    set clean [dict create name clean what "unfaulted design" edits {} checks [clean_checks $cases]]

    if {[dict get $o -unit] ne ""} {
        # child: one unit, rows on stdout
        set u [dict get $o -unit]
        if {$u eq "clean"} { set d $clean; set isclean 1 } else {
            set d ""
            foreach c $cases { if {[dict get $c name] eq $u} { set d $c } }
            set isclean 0
            if {$d eq ""} { puts stderr "faults.tcl: no fault $u"; return 2 }
        }
        foreach r [run_unit $src $work $d $isclean] { puts "FAULTROW\t[join [lmap f $r {string map {\t " " \n " "} $f}] \t]" }
        return 0
    }
    file mkdir $work
    # units in parallel, at most -j at a time (each runs at most one ngspice/KLayout/Magic at a time); the long units
    # start first: the clean design (every check), then the faults that run a bench, then the layout-only ones
    set sims {}; set lays {}
    foreach c $cases {
        if {"spec_row" in [lmap k [dict get $c checks] {dict get $k kind}]} { lappend sims [dict get $c name] } else { lappend lays [dict get $c name] }
    }
    set queue [concat clean $sims $lays]
    set t0 [clock seconds]
    set ::faults::running 0
    set ::faults::out [dict create]
    set script [info script]
    proc ::faults::done {u ch} {
        if {[gets $ch line] >= 0} { dict append ::faults::out $u "$line\n"; return }
        if {![eof $ch]} return
        fconfigure $ch -blocking 1
        catch {close $ch} err
        incr ::faults::running -1
        puts stderr "faults: $u done"
    }
    while {[llength $queue] || $::faults::running} {
        while {[llength $queue] && $::faults::running < [dict get $o -j]} {
            set u [lindex $queue 0]; set queue [lrange $queue 1 end]
            dict set ::faults::out $u ""
            set ch [open |[list $tclsh $script -unit $u -cases [dict get $o -cases] -only [dict get $o -only] -work $work -root $src 2>@1] r]
            fconfigure $ch -blocking 0
            fileevent $ch readable [list ::faults::done $u $ch]
            incr ::faults::running
        }
        vwait ::faults::running
    }
    puts "faults: [expr {[clock seconds] - $t0}] s; copies in $work, table in $tsv"
    foreach u [concat clean [lmap c $cases {dict get $c name}]] {
        set f [file join $work $u faults.log]
        if {[file exists $f]} { puts "  planted $u: [join [split [string trim [readfile $f]] \n] {; }]" }
    }
    set rows {}
    foreach u [concat clean [lmap c $cases {dict get $c name}]] {
        set got 0
        foreach ln [split [dict get $::faults::out $u] \n] {
            if {[string match "FAULTROW\t*" $ln]} { lappend rows [lrange [split $ln \t] 1 end]; set got 1 }
        }
        if {!$got} { lappend rows [list $u - - "unit crashed: [string trim [dict get $::faults::out $u]]" ERROR] }
    }
    writefile $tsv "fault\tcheck\texpected\tobserved\tcaught\n[join [lmap r $rows {join $r \t}] \n]\n"
    return [report $rows]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::faults::main $::argv]
}
