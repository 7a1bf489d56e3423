# Running CACE (build/venv) on the channel datasheet and reading its figures back, for make datasheet
# (sim/datasheet.tcl) and tests/test_cace.tcl. Library only.
#   cace::available                      1 when build/venv/bin/cace exists
#   cace::run YAML ?params? ?jobs? ?log? ?source?   runs CACE (netlist source schematic, or layout for the
#                                        physical checks) into the yaml's runs folder; returns the run folder, with
#                                        CACE's exit code kept in it (exit_code)
#   cace::verdict RUN                    "" when CACE exited 0 on that run, else why not (exit code, its meaning, the
#                                        parameters whose status is not Pass)
#   cace::latest ?since? ?runs?          newest run folder (or "" if none newer than the time `since`)
#   cace::figures RUN YAML               dict param -> result -> {min V typ V max V unit U status S}
#                                        (values in the unit shown, as CACE's summary.md prints them)
#   cace::rows RUN YAML                  rows in the results format (bench cace_<param>, view schematic, quantity
#                                        result:min|typ|max) for build/cace/results.tsv
package require Tcl 8.6
if {[info commands ::cacegen::main] eq ""} { source [file join [file dirname [info script]] gen.tcl] }

namespace eval ::cace {
    variable root $::runner::root
    variable exe [file join $root build venv bin cace]
    variable runs [file join $root build cace runs]
}

proc ::cace::available {} { variable exe; file executable $exe }

proc ::cace::latest {{since 0} {runs ""}} {
    if {$runs eq ""} { set runs $::cace::runs }
    set best ""
    foreach d [lsort [glob -nocomplain -type d -directory $runs RUN_*]] {
        if {[file exists [file join $d summary.md]] && [file mtime [file join $d summary.md]] >= $since} { set best $d }
    }
    return $best
}

# the runs folder of a datasheet: its paths root (relative to the yaml) and runs (relative to the root)
proc ::cace::runs_dir {yaml} {
    set fh [open $yaml r]; set text [read $fh]; close $fh
    if {![regexp -line {^  root:\s*(\S+)\s*$} $text -> r] || ![regexp -line {^  runs:\s*(\S+)\s*$} $text -> d]} {
        error "[file tail $yaml]: no paths root and runs"
    }
    return [file normalize [file join [file dirname $yaml] $r $d]]
}

# CACE needs its templates (cace/gen.tcl). It runs without --nofail: its exit code is its verdict (0 every
# parameter passed; 1 an error, 2 a parameter failed its limits, 3 an unknown result, 4 cancelled), kept in the run
# folder as exit_code for cace::verdict. A run that leaves no summary.md is an error here.
# source: schematic for the benches; CACE runs its physical checks (DRC, LVS) only under a layout source.
proc ::cace::run {yaml {params {}} {jobs 2} {log ""} {source schematic}} {
    variable exe
    cacegen::templates
    set runs [runs_dir $yaml]
    set t0 [clock seconds]
    set cmd [list $exe [file tail $yaml] -s $source -j $jobs --no-plot --no-progress-bar --max-runs 20]
    if {[llength $params]} { lappend cmd -p {*}$params }
    if {$log eq ""} { set log [file join [file dirname $::cace::runs] cace.log] }
    file mkdir [file dirname $log]
    set code 0
    if {[catch {exec sh -c "cd [list [file dirname $yaml]] && [join [lmap a $cmd {list $a}] { }] > [list $log] 2>&1"} msg opts]} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] ne "CHILDSTATUS"} { error "CACE did not run (see [file normalize $log]): [string range $msg 0 200]" }
        set code [lindex $ec 2]
    }
    # CACE renames nothing: the newest run folder with a summary written after we started is ours
    set run [latest $t0 $runs]
    if {$run eq ""} { error "CACE gave no summary (exit $code, see [file normalize $log]): [string range $msg 0 200]" }
    set fh [open [file join $run exit_code] w]; puts $fh $code; close $fh
    return $run
}

# CACE's verdict on a run made by cace::run: "" when it exited 0, else the exit code, its meaning and the parameters
# whose status is neither Pass nor Skip. A run with no exit code kept (not made by cace::run) has no verdict: that
# is said too.
proc ::cace::verdict {run {yaml ""}} {
    set f [file join $run exit_code]
    if {![file exists $f]} { return "CACE run [file tail $run]: no exit code kept (not run by cace::run)" }
    set fh [open $f]; set code [string trim [read $fh]]; close $fh
    if {$code eq "0"} { return "" }
    set what [dict create 1 "an error" 2 "a parameter failed its limits" 3 "an unknown result" 4 "cancelled"]
    set why "CACE run [file tail $run]: exit $code ([expr {[dict exists $what $code] ? [dict get $what $code] : "unknown exit code"}])"
    if {$yaml ne ""} {
        set bad {}
        dict for {p res} [figures $run $yaml] {
            # a parameter not asked for shows as Skip
            dict for {r e} $res { if {![string match Pass* [dict get $e status]] && ![string match Skip* [dict get $e status]]} { lappend bad "$p $r [dict get $e status]" } }
        }
        if {[llength $bad]} { append why ": [join $bad {, }]" }
    }
    return $why
}

# display -> parameter name, from the yaml (lines "  name:" then "    display: '...'")
proc ::cace::displays {yaml} {
    set fh [open $yaml r]; set text [read $fh]; close $fh
    set d [dict create]
    set cur ""
    foreach line [split $text \n] {
        if {[regexp {^  (\w+):\s*$} $line -> n]} { set cur $n; continue }
        if {$cur ne "" && [regexp {^    display: '([^']*)'} $line -> disp]} { dict set d $disp $cur; set cur "" }
    }
    return $d
}

proc ::cace::num {cell} {
    set cell [string trim [string map [list "\u200b" ""] $cell]]
    if {[regexp {^(-?[0-9.eE+-]+)\s*(.*)$} $cell -> v u]} { return [list $v $u] }
    return [list "" ""]
}

proc ::cace::figures {run yaml} {
    set disp [displays $yaml]
    set fh [open [file join $run summary.md] r]; set text [read $fh]; close $fh
    set out [dict create]
    foreach line [split $text \n] {
        set f [lmap c [split [string trim $line] |] {string trim $c}]
        # | display | tool | result | minlim | minval | typtarget | typval | maxlim | maxval | status |
        if {[llength $f] < 12 || ![dict exists $disp [lindex $f 1]]} continue
        set p [dict get $disp [lindex $f 1]]
        set r [lindex $f 3]
        set e [dict create status [lindex $f 10] unit ""]
        foreach {k i} {min 5 typ 7 max 9} {
            lassign [num [lindex $f $i]] v u
            dict set e $k $v
            if {$u ne ""} { dict set e unit $u }
        }
        dict set out $p $r $e
    }
    return $out
}

# results-format rows of a run: corner/temp/vdd from the parameter's conditions in the yaml
proc ::cace::rows {run yaml} {
    set fh [open $yaml r]; set text [read $fh]; close $fh
    set cond [dict create]
    set cur ""
    foreach line [split $text \n] {
        if {[regexp {^  (\w+):\s*$} $line -> n]} { set cur $n }
        foreach k {corner temperature vdd} {
            if {$cur ne "" && [regexp "^      $k:\\s*\$" $line]} { set want($cur) $k }
        }
        if {$cur ne "" && [info exists want($cur)] && [regexp {^        typical: (\S+)} $line -> v]} {
            dict set cond $cur $want($cur) $v; unset want($cur)
        }
    }
    set rows {}
    dict for {p res} [figures $run $yaml] {
        set c [expr {[dict exists $cond $p] ? [dict get $cond $p] : {corner - temperature - vdd -}}]
        dict for {r e} $res {
            foreach k {min typ max} {
                if {[dict get $e $k] eq ""} continue
                lappend rows [list cace_$p schematic [dict get $c corner] [dict get $c temperature] [dict get $c vdd] 0 1 \
                                  $r:$k [dict get $e $k] [dict get $e unit]]
            }
        }
    }
    return $rows
}
