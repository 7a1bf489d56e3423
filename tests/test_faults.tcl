# verify/faults.tcl, the planted-fault suite, tested on itself with a tiny stand-in design
# (tests/cases/faults_tiny: one "schematic" with a gain figure, a check script, and one fault file per behaviour):
# a fault is caught only when its check fails with the expected finding; a fault the check misses, a wrong finding,
# a crashing check, an edit that does not apply, a check whose bench is missing, and a check that also fails on the
# clean design each make the suite exit 1. The .mag edits (layout short and open) and the fault-file validation
# (the deliberate-test-bug header first) are tested directly.
# No EDA tool runs here; a few seconds in all. The real suite is `make faults`.
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set tclsh [info nameofexecutable]
source [file join $root verify faults.tcl]
set tiny [file join $root tests cases faults_tiny]
set work [file join $root build tests faults_tiny]
file mkdir $work
# the three lines a fault file starts with (faults::plant_header)
set header "# Deliberate test bug: planted in a copy of the design by tests/test_faults.tcl, never in the product.
# Breaks: nothing (a stand-in fault file).
# Caught by: nothing (the file is only loaded).
"

# run the suite on the tiny design with the named faults; returns {exit-code {fault/check verdict ...}}
# (design: the tiny stand-in unless named; observed: also each row's observed finding)
proc suite {only {design ""} {observed 0}} {
    global tclsh root tiny work
    if {$design eq ""} { set design [file join $tiny root] }
    set tsv [file join $work $only.tsv]
    file delete $tsv
    set rc [catch {exec $tclsh [file join $root verify faults.tcl] -root $design -cases [file join $tiny cases] \
        -only $only -work [file join $work $only] -j 2 -tsv $tsv 2>@1} out]
    set v {}
    if {[file exists $tsv]} {
        foreach ln [lrange [split [string trim [faults::readfile $tsv]] \n] 1 end] {
            set f [split $ln \t]
            lappend v [lindex $f 0] [lindex $f 4]
            if {$observed} { lappend v [lindex $f 3] }
        }
    }
    return [list $rc $v]
}

test caught {a fault whose check fails with the expected finding is caught; the clean design passes; exit 0} -body {
    suite low
} -result {0 {clean pass low caught}}

test missed {a fault the check cannot see is MISSED; exit 1} -body {
    suite small
} -result {1 {clean pass small MISSED}}

test wrong-finding {the check fails, but not with the expected finding: MISSED} -body {
    suite wrong
} -result {1 {clean pass wrong MISSED}}

test crash-is-not-caught {a check that crashes (no FAIL finding) is an ERROR, not a catch} -body {
    suite crash
} -result {1 {clean pass crash ERROR}}

test edit-must-apply {a substitution that matches nothing is an ERROR: no fault, no verdict} -body {
    suite noapply
} -result {1 {clean pass noapply ERROR}}

test always-failing-check {a check that fails on the clean design too: the clean row FAILs, exit 1} -body {
    suite broken
} -result {1 {clean FAIL broken caught}}

test missing-bench-is-error {a check whose bench is not in the registry is an ERROR, on the fault and the clean copy
    alike (a copy of the real design: sim/run.tcl refuses the bench before any tool runs); no check is held back; exit 1} -body {
    lassign [suite nobench $root 1] rc v
    list $rc [lmap {u verdict obs} $v {list $u $verdict [regexp {crashed: .*unknown bench 'not_written'} $obs]}]
} -result {1 {{clean ERROR 1} {nobench ERROR 1}}}

test waits-refused {a fault file that still says a check waits for something is refused: no check is held back} -body {
    set f [file join $work fault_w.dict]
    faults::writefile $f "$header[list name w what w edits {} checks {{kind lvs expect a finding b waits {bench x}}}]"
    list [catch {faults::load_case $f} m] $m
} -result {1 {fault_w.dict: 'waits' is not supported: every check runs (a missing bench is an ERROR)}}

test table {the printed table has the five columns and one row per fault and check} -body {
    set t [faults::table {{f1 c1 e1 o1 caught} {f2 c2 e2 o2 MISSED}}]
    list [llength [split $t \n]] [regexp {^fault\s+check\s+expected\s+observed\s+caught} $t]
} -result {3 1}

# .mag edits on a tiny cell: two vertical metal4 connectors 0.36 um apart, and a short one
set mag "magic\ntech sky130A\n<< metal4 >>\nrect 0 0 68 2000\nrect 140 500 208 3000\nrect 400 0 468 300\n<< labels >>\n<< end >>\n"
proc magcopy {} { global work mag; set d [file join $work mag]; file mkdir $d; faults::writefile [file join $d t.mag] $mag; return $d }

test mag-short {mag_short bridges the two closest overlapping vertical segments with one metal4 rectangle} -body {
    set d [magcopy]
    faults::apply_edit $d $d {kind mag_short file t.mag layer metal4}
    lsort [lmap r [faults::mag_rects [faults::readfile [file join $d t.mag]] metal4] {lrange $r 1 end}]
} -result {{0 0 68 2000} {0 1216 208 1284} {140 500 208 3000} {400 0 468 300}}

test mag-open {mag_open deletes the longest vertical segment} -body {
    set d [magcopy]
    faults::apply_edit $d $d {kind mag_open file t.mag layer metal4}
    lmap r [faults::mag_rects [faults::readfile [file join $d t.mag]] metal4] {lrange $r 1 end}
} -result {{0 0 68 2000} {400 0 468 300}}

test subst-count {a substitution must match exactly count times} -body {
    set d [file join $work subst]; file mkdir $d
    faults::writefile [file join $d a.sch] "W=4 W=4\n"
    list [catch {faults::apply_edit $d $d {kind subst file a.sch re W=4 sub W=1}} m] $m \
         [faults::apply_edit $d $d {kind subst file a.sch re W=4 sub W=1 count 2}] [faults::readfile [file join $d a.sch]]
} -result {1 {edit: /W=4/ matched 2 time(s) in a.sch, expected 1} {a.sch: 2 substitution(s)} {W=1 W=1
}}

test scale {scale multiplies one instance's property, matched by exact name (M1, not M10)} -body {
    set d [file join $work scale]; file mkdir $d
    faults::writefile [file join $d a.sch] "C {n.sym} 0 0 0 0 {name=M10 L=0.15 W=80 nf=2}\nC {n.sym} 0 0 0 0 {name=M1 L=0.15 W=1500 nf=150 ad=\"'W/nf'\"}\n"
    set m [faults::apply_edit $d $d {kind scale file a.sch inst M1 prop W factor 0.25}]
    list $m [regexp -all {W=375 nf=150} [faults::readfile [file join $d a.sch]]] [regexp -all {W=80 } [faults::readfile [file join $d a.sch]]] \
        [catch {faults::apply_edit $d $d {kind scale file a.sch inst M2 prop W factor 2}} e] $e
} -result {{a.sch: M1 W 1500 -> 375} 1 1 1 {edit: instance M2 with W= found 0 time(s) in a.sch, expected 1}}

test case-validation {a fault file with an unknown check kind or a wrong name is refused} -body {
    set f [file join $work fault_x.dict]
    faults::writefile $f "$header[list name x what w edits {} checks {{kind nosuch expect a finding b}}]"
    set a [catch {faults::load_case $f} m1]
    faults::writefile $f "$header[list name y what w edits {} checks {{kind lvs expect a finding b}}]"
    set b [catch {faults::load_case $f} m2]
    list $a $m1 $b $m2
} -result {1 {fault_x.dict: unknown check kind 'nosuch'} 1 {fault_x.dict: name 'y' is not 'x'}}

test header-required {a fault file without the deliberate-test-bug lines first is refused, naming the file and the
    line; with them, the '#' lines are stripped and the dict is read} -body {
    set f [file join $work fault_h.dict]
    set body [list name h what w edits {} checks {{kind lvs cell dac8 expect a finding b}}]
    faults::writefile $f $body
    set a [catch {faults::load_case $f} m1]
    faults::writefile $f "[join [lrange [split $header \n] 1 end] \n]$body"
    set b [catch {faults::load_case $f} m2]
    faults::writefile $f "$header$body"
    list $a [string match {fault_h.dict: not a planted test bug (line 1 is not */)} $m1] \
        $b [string match {fault_h.dict: not a planted test bug (line 1 is not */)} $m2] [dict get [faults::load_case $f] name]
} -result {1 1 1 1 h}

test header-required-suite {the suite refuses a case folder holding a fault file without its header: exit 2, the
    file named, nothing run} -body {
    set d [file join $work nohead]
    file delete -force $d; file mkdir $d
    file copy [file join $tiny cases fault_low.dict] $d
    set t [faults::readfile [file join $tiny cases fault_low.dict]]
    faults::writefile [file join $d fault_bare.dict] [join [lrange [split $t \n] 3 end] \n]
    file delete -force [file join $work nohead_run]
    catch {exec [info nameofexecutable] [file join $root verify faults.tcl] -root [file join $tiny root] -cases $d \
        -work [file join $work nohead_run] 2>@1} out opts
    set ec [dict get $opts -errorcode]
    list [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 0}] [regexp {^faults.tcl: fault_bare.dict: not a planted test bug} [string trim $out]] [file exists [file join $work nohead_run]]
} -result {2 1 0}

test project-header {every fault file of the project and of the tiny design, and every plant patch, starts with the
    deliberate-test-bug lines} -body {
    set bad {}
    foreach f [concat [glob -directory [file join $root tests cases] fault_*.dict plant_*.patch] [glob -directory [file join $tiny cases] *.dict]] {
        set why [faults::plant_header [faults::readfile $f]]
        if {$why ne ""} { lappend bad "[file tail $f]: $why" }
    }
    set bad
} -result {}

test project-cases {every fault file of the project loads, and each named fault of issue 8 has one} -body {
    set names [lmap d [faults::cases [file join $root tests cases]] {dict get $d name}]
    lsort $names
} -result {bias_mirror dac_sch_size dac_spacing guard_ring input_width layout_open layout_short msb_open rf_short}

cleanupTests
