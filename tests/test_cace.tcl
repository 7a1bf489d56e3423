# CACE against the project's runner (issue 9). CACE (build/venv, PyPI cace 2.13) runs its CI form of the
# datasheet (build/cace/channel_ci.yaml, written by cace/gen.tcl: gain, peaking and supply current at tt/27/1.80)
# on its own netlists and bench copies; the runner's figures of the same benches at the same corner come from
# build/results when they are newer than the schematics, else from a runner run at tt (views/va_params.tcl,
# vap::tt_results). Held to agree:
#   gain (Rf 50 kOhm, worst and best of 0 / 2 uA leakage)   within 0.5 %
#   gain_rf25k (median of the two leakage cases)            within 0.5 %
#   peaking time error, smallest and largest of the 8 codes within 0.05 %-points
#   supply current                                         within 0.5 %
# (CACE's summary prints 3 decimals; the rest is the difference between the two netlists of the same schematic.)
# A planted fault (tests/cases/cace_fault_*.dict: a CACE figure scaled) must fail the comparison for its figure.
# Also: cace/channel.yaml is what cace/gen.tcl writes (format 5.2, limits from spec/channel_spec.tsv).
# CACE's verdict is its exit code (no --nofail): the CI form exits 0; a failing CACE run is counted, planted
# (tests/cases/cace_plant_*.dict) in a copy of the CI form that holds current_tt only (about 10 s a run): a limit
# the channel cannot meet (exit 2) and a bench copy that errors; the same copy unplanted exits 0.
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root views va_params.tcl]
source [file join $root cace cace.tcl]
set t_start [clock milliseconds]

# CACE is installed by make setup (build/venv): without it the comparisons below fail, they are not set aside
test cace-installed {CACE is installed in build/venv} -body { cace::available } -result 1

set tol [dict create gain 0.005 gain_rf25k 0.005 peaking_error 0.05 supply_current 0.005]

# runner figures -> the same reductions CACE makes (min / median / max over the cases)
proc runner_figures {res} {
    set g [lmap k {gain:leak0 gain:leak2} {dict get $res charge_response $k}]
    set g25 [lmap k {gain_rf25k:leak0 gain_rf25k:leak2} {dict get $res charge_response $k}]
    set pe [lmap c {0 1 2 3 4 5 6 7} {dict get $res peaking_codes peaking_error:code$c}]
    set i [dict get $res supply_op supply_current]
    return [dict create gain [list min [tcl::mathfunc::min {*}$g] max [tcl::mathfunc::max {*}$g]] \
                gain_rf25k [list typ [expr {([lindex $g25 0] + [lindex $g25 1]) / 2.0}]] \
                peaking_error [list min [tcl::mathfunc::min {*}$pe] max [tcl::mathfunc::max {*}$pe]] \
                supply_current [list min $i max $i]]
}
# CACE figures of the CI form -> {result {min v max v ...}}
proc cace_figures {figs} {
    set out [dict create]
    foreach {p r} {gain_tt gain gain_tt gain_rf25k peaking_tt peaking_error current_tt supply_current} {
        if {![dict exists $figs $p $r]} { dict set out $r {}; continue }
        set e [dict get $figs $p $r]
        dict set out $r [dict filter $e key min typ max]
    }
    return $out
}
# list of disagreements (empty = agree)
proc compare {cf rf} {
    global tol
    if {![dict size $rf]} { return [list "no runner figures to compare"] }
    set bad {}
    dict for {r want} $rf {
        dict for {k v} $want {
            if {![dict exists $cf $r $k] || [dict get $cf $r $k] eq ""} { lappend bad "$r $k: no CACE figure"; continue }
            set c [dict get $cf $r $k]
            set d [expr {$r eq "peaking_error" ? abs($c - $v) : abs($c - $v) / abs($v)}]
            if {$d > [dict get $tol $r]} { lappend bad [format "%s %s: CACE %s, runner %.4f" $r $k $c $v] }
        }
    }
    return $bad
}

test yaml-current {cace/channel.yaml is what cace/gen.tcl writes from the spec (format 5.2)} -body {
    set rc [catch {exec [info nameofexecutable] [file join $root cace gen.tcl] -check 1 2>@1} out]
    list $rc [regexp -line {^cace_format: 5\.2$} [cacegen::readf [file join $root cace channel.yaml]]]
} -result {0 1}

test yaml-rows {every CI corner of gain, peaking, walk and ENC and every ci+skew corner of supply current and DNL
    is a CACE parameter, with the spec's limits} -body {
    set y [cacegen::readf [file join $root cace channel.yaml]]
    set missing {}
    set ci [lmap c [runner::corner_set ci] {dict get $c corner}]
    set skew [lmap c [runner::corner_set skew] {dict get $c corner}]
    foreach p {gain peaking walk enc} { foreach c $ci { if {![regexp -line "^  ${p}_$c:\$" $y]} { lappend missing ${p}_$c } } }
    foreach p {current dnl} { foreach c [concat $ci $skew] { if {![regexp -line "^  ${p}_$c:\$" $y]} { lappend missing ${p}_$c } } }
    foreach p {threshold_mc_tt drc_magic drc_klayout lvs} { if {![regexp -line "^  $p:\$" $y]} { lappend missing $p } }
    list $missing [regexp {gain_tt:.*?gain:\s+minimum:\s+value: 50\s+maximum:\s+value: 70} $y] [regexp {corner:\s+typical: tt_mm} $y]
} -result {{} 1 1}

set cf {}; set rf {}
if {[catch {
    set t0 [clock milliseconds]
    cacegen::main {}
    set ciyaml [file join $root build cace channel_ci.yaml]
    set run [cace::run $ciyaml {} 2 [file join $root build cace test_cace.log]]
    set t_cace [expr {([clock milliseconds] - $t0) / 1000.0}]
    set t0 [clock milliseconds]
    set res [vap::tt_results {charge_response peaking_codes supply_op}]
    set t_runner [expr {([clock milliseconds] - $t0) / 1000.0}]
    set cf [cace_figures [cace::figures $run $ciyaml]]
    set rf [runner_figures $res]
    puts "  CACE (CI form) [format %.0f $t_cace] s, runner figures [format %.0f $t_runner] s (0 when build/results is current)"
    dict for {r e} $rf { dict for {k v} $e { puts [format "  %-15s %-4s CACE %-10s runner %.4f" $r $k [expr {[dict exists $cf $r $k] ? [dict get $cf $r $k] : "-"}] $v] } }
} msg]} { puts "  CACE run failed: $msg" }

test cace-verdict {CACE ran the CI form without --nofail and exited 0 (every parameter passed)} -body {
    if {![info exists run]} { return "no CACE run" }
    cace::verdict $run $ciyaml
} -result {}

# ---- a failing CACE run is counted (plants in a copy of the CI form) -----------------------------------------
source [file join $root verify faults.tcl]
# the CI form with current_tt only, in build/tests/cace/NAME: its own templates (copied), runs and documentation
proc cace_copy {name} {
    global root
    set dir [file join $root build tests cace $name]
    file delete -force $dir
    file mkdir $dir
    file copy [file join $root build cace templates] [file join $dir templates]
    set y [cacegen::readf [file join $root build cace channel_ci.yaml]]
    set at [string first "\nparameters:\n" $y]
    if {$at < 0 || ![regexp {\n(  current_tt:\n(?:    [^\n]*\n)+)} $y -> block]} { error "channel_ci.yaml: no parameters or no current_tt" }
    set head [string range $y 0 [expr {$at + 12}]]
    set rel "build/tests/cace/$name"
    foreach {k v} [list root ../../../.. templates $rel/templates runs $rel/runs documentation $rel/doc] {
        if {![regsub -line "^  $k: .*\$" $head "  $k: $v" head]} { error "channel_ci.yaml: no paths $k" }
    }
    cacegen::writef [file join $dir channel_ci.yaml] "$head$block"
    return $dir
}
# the plant's edits applied to the copy (its first lines say it is a deliberate test bug); returns the plant
proc cace_plant {dir file} {
    set t [faults::readfile $file]
    set why [faults::plant_header $t]
    if {$why ne ""} { error "[file tail $file]: not a planted test bug ($why)" }
    set p [join [lmap l [split $t \n] {expr {[string match #* $l] ? [continue] : $l}}] \n]
    foreach e [dict get $p edits] { faults::apply_edit $dir "" $e }
    return $p
}
proc cace_copy_run {dir} {
    set y [file join $dir channel_ci.yaml]
    set r [cace::run $y {} 2 [file join $dir cace.log]]
    list [cace::verdict $r $y] [file tail [file dirname $r]]
}

test cace-copy-passes {the copy of the CI form (current_tt only, limit 4 mA), unplanted: CACE exits 0, its run in the copy's own runs folder} -body {
    set t0 [clock milliseconds]
    set r [cace_copy_run [cace_copy clean]]
    puts [format "  CACE copy (current_tt): %.0f s" [expr {([clock milliseconds] - $t0) / 1000.0}]]
    set r
} -result {{} runs}

foreach f [lsort [glob -directory [file join $root tests cases] cace_plant_*.dict]] {
    set name [file rootname [file tail $f]]
    test $name "planted [file tail $f]: CACE's run of the copy is counted as failed" -body {
        set dir [cace_copy $name]
        set p [cace_plant $dir $f]
        lassign [cace_copy_run $dir] v
        puts "  $name: $v"
        regexp -- [dict get $p expect] $v
    } -result 1
}

test cace-vs-runner {CACE and the runner give the same gain, peaking error and supply current at tt/27/1.80} -body {
    compare $cf $rf
} -result {}

foreach f [lsort [glob -directory [file join $root tests cases] cace_fault_*.dict]] {
    set fh [open $f r]; set fault [join [lmap l [split [read $fh] \n] {expr {[string match #* $l] ? [continue] : $l}}] \n]; close $fh
    test [file rootname [file tail $f]] "planted fault [file tail $f]: the comparison fails for [dict get $fault result]" -body {
        set bad_cf $cf
        set r [dict get $fault result]; set k [dict get $fault field]
        dict set bad_cf $r $k [expr {[dict get $cf $r $k] * [dict get $fault scale]}]
        set bad [compare $bad_cf $rf]
        list [llength $bad] [string match "$r $k:*" [lindex $bad 0]]
    } -result {1 1}
}

puts [format "test_cace: %.1f s" [expr {([clock milliseconds] - $t_start) / 1000.0}]]
cleanupTests
