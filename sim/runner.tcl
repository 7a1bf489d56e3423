# The one simulation runner of Beam-Trim: every bench goes through here.
#   xschem bench (.sch) -> batch netlist -> deck with corner/temp/supply/seed -> ngspice -> RESULT lines
#   -> rows of the one results format:
#   bench view corner temp vdd run seed quantity value unit
#
# A bench's .control block reports each figure as   echo RESULT <quantity> <value> <unit> [run]
# and may use the placeholders __CORNER__ __TEMP__ __VDD__ __SEED__ __RUNS__ __VIEW__, which the runner fills,
# and __FULL__ (1 under -mode full, else 0: a bench's long form, e.g. a longer noise record).
# The runner never trusts ngspice's exit code: a run passes only when no error pattern is in the log, every RESULT
# line reads as one figure, and every quantity the bench registry promises is present (for every run of a Monte
# Carlo bench; a figure promised per case, quantity:case or quantity:a|b, for each of its cases).

package require Tcl 8.6
package provide beamtrim::runner 1.0
# a kit this flow does not support, or one not installed, is refused before anything runs: one line, exit 1
source [file join [file dirname [info script]] kit.tcl]
::kit::refuse_or_go
source [file join [file dirname [info script]] derive.tcl]
source [file join [file dirname [info script]] models.tcl]

# ngspice here is built with OpenMP and sets its own thread count (2 unless told) at circuit set-up: OMP_NUM_THREADS
# does not cap it, `set num_threads=1` in .spiceinit does (runner::spiceinit). Kept for tools that do honour it.
set ::env(OMP_NUM_THREADS) 1

namespace eval ::runner {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable build [file join $root build]
    variable columns {bench view corner temp vdd run seed quantity value unit}
    # ngspice prints these and may still exit 0
    # non-convergence is named as such, ahead of the generic error lines it usually brings
    # only final failures: ngspice reports a failed dynamic gmin step and then often succeeds by another method
    variable convergence_patterns {
        {(?i)timestep too small}
        {(?i)DC solution failed}
        {(?i)simulation\(s\) aborted}
        {(?i)transient solution failed}
        {(?i)no convergence}
    }
    variable error_patterns {
        {(?i)^\s*error[: ]}
        {(?i)\merror on line\M}
        {(?i)singular matrix}
        {(?i)could not find a valid modelname}
        {(?i)unknown subckt}
        {(?i)cannot open}
        {(?i)^\s*fatal}
        {(?i)measure .* failed}
        {(?i)no such vector}
        {(?i)is not a valid}
    }
}

proc ::runner::fail {msg} {
    return -code error -errorcode BEAMTRIM $msg
}

# --- kit -----------------------------------------------------------------------------------------------

proc ::runner::pdk_dir {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set: point it at the folder that holds sky130A"
    }
    set pdk [expr {[info exists env(PDK)] && $env(PDK) ne "" ? $env(PDK) : "sky130A"}]
    if {[set refused [::kit::refusal]] ne ""} { fail $refused }
    set dir [file join $env(PDK_ROOT) $pdk]
    foreach f {libs.tech/combined/sky130.lib.spice libs.tech/ngspice/spinit libs.tech/xschem/xschemrc} {
        if {![file exists [file join $dir $f]]} { fail "PDK missing: $dir/$f not found" }
    }
    return $dir
}

# the library every deck loads: the kit's sections, MOS and res/cap corners combined, xhigh_po's tc and noise restored
proc ::runner::model_lib {corner} { pdk_dir; models::lib_file $corner }

# The .spiceinit of every ngspice the project starts: the kit's spinit (ngbehavior=hsa, without which the kit does
# not load) and one thread a run. Two 2-thread ngspice on 2 cores ran one block deck 80 times slower than two
# 1-thread ones (the OpenMP threads of one process spin while the other's need the core).
proc ::runner::spiceinit_text {} {
    set fh [open [file join [pdk_dir] libs.tech ngspice spinit] r]; set kit [read $fh]; close $fh
    return "[string trimright $kit]\n* beam-trim: one thread a ngspice run (OMP_NUM_THREADS does not cap ngspice)\nset num_threads=1\n"
}

# writes DIR/.spiceinit (or FILE when given as a file name) and returns its path
proc ::runner::spiceinit {dir {name .spiceinit}} {
    file mkdir $dir
    set f [file join $dir $name]
    set fh [open $f w]; puts -nonewline $fh [spiceinit_text]; close $fh
    return $f
}

# --- data: corners and bench registry --------------------------------------------------------------------

proc ::runner::read_tsv {file} {
    if {![file exists $file]} { fail "no such file: $file" }
    set fh [open $file r]
    set rows {}
    set head {}
    while {[gets $fh line] >= 0} {
        if {[string match "#*" $line] || [string trim $line] eq ""} continue
        set f [split $line \t]
        if {$head eq ""} { set head $f; continue }
        set d {}
        foreach k $head v $f { if {$k ne ""} { dict set d $k $v } }
        lappend rows $d
    }
    close $fh
    return $rows
}

# the corners of a set: dicts {corner mos rc temp vdd}; corner is the model section (models::corner_name). A field
# holding a comma list stands for the product of its values. Sets joined by + (ci+skew) give their corners in turn.
proc ::runner::corner_set {name} {
    variable root
    if {[string match *+* $name]} { return [concat {*}[lmap s [split $name +] {corner_set $s}]] }
    set out {}
    foreach r [read_tsv [file join $root spec corners.tsv]] {
        if {[dict get $r set] ne $name} continue
        foreach m [split [dict get $r mos] ,] {
            foreach rc [split [dict get $r rc] ,] {
                foreach t [split [dict get $r temp] ,] {
                    foreach v [split [dict get $r vdd] ,] {
                        if {[catch {models::corner_name $m $rc} c]} { fail "spec/corners.tsv, set $name: $c" }
                        lappend out [dict create corner $c mos $m rc $rc temp $t vdd $v]
                    }
                }
            }
        }
    }
    if {![llength $out]} { fail "unknown corner set '$name' (spec/corners.tsv)" }
    return $out
}

proc ::runner::known_corners {} { models::corners }

proc ::runner::check_corner {corner temp vdd} {
    if {$corner ni [known_corners]} { fail "unknown corner '$corner' (known: [known_corners])" }
    if {![string is double -strict $temp] || $temp < -55 || $temp > 150} { fail "bad temperature '$temp'" }
    if {![string is double -strict $vdd] || $vdd < 1.0 || $vdd > 2.0} { fail "bad supply '$vdd' V for 1.8 V devices" }
}

# sim/benches.tsv: bench, schematic (relative to the project), quantities promised per run, runs (CI), runs (full)
proc ::runner::bench_info {name} {
    variable root
    global env
    set reg [expr {[info exists env(BEAMTRIM_BENCHES)] ? $env(BEAMTRIM_BENCHES) : [file join $root sim benches.tsv]}]
    foreach r [read_tsv $reg] {
        if {[dict get $r bench] eq $name} {
            dict set r schematic [file join $root [dict get $r schematic]]
            foreach k {runs_ci runs_full} { if {![dict exists $r $k] || [dict get $r $k] eq ""} { dict set r $k 1 } }
            foreach k {set_ci set_full} { if {![dict exists $r $k] || [dict get $r $k] eq ""} { dict set r $k [expr {$k eq "set_ci" ? "ci" : "full"}] } }
            return $r
        }
    }
    fail "unknown bench '$name' (registry [file tail [file dirname $reg]]/[file tail $reg])"
}

# --- netlist -----------------------------------------------------------------------------------------------

# Each netlist gets its own HOME: xschem rewrites ~/.xschem/recent_files on every run. Two runs of one bench at once
# (test_noise starts two) share outdir: xschem writes into a folder of this process and the finished netlist is
# renamed into place, so the other run never reads a half-written file ("not enough parameters in line", seen in CI).
proc ::runner::netlist {sch outdir {subckt 0}} {
    variable root
    if {![file exists $sch]} { fail "no such schematic: $sch" }
    set rc [file join [pdk_dir] libs.tech xschem xschemrc]
    file mkdir $outdir
    set name [file rootname [file tail $sch]].spice
    set out [file join $outdir $name]
    set tmp [file join $outdir .tmp[pid]]
    file delete -force $tmp
    set home [file join $tmp .xschem_home]
    file mkdir $home
    set tcl "append XSCHEM_LIBRARY_PATH :[file join $root xschem]"
    if {$subckt} { append tcl "; set top_is_subckt 1" }
    set cmd [list env HOME=$home xschem -n -s -q -x --rcfile $rc --tcl $tcl -o $tmp -N $name $sch]
    set made [file join $tmp $name]
    try {
        set rcode [catch {exec {*}$cmd 2>@1} log]
        if {$rcode || ![file exists $made] || [regexp -line {(?i)^.*(error|not found|can.t open).*$} $log bad]} {
            set why [expr {[info exists bad] ? [string trim $bad] : [lindex [split [string trim $log] \n] end]}]
            fail "xschem netlist error for [file tail $sch]: $why"
        }
        # a symbol xschem cannot find still netlists; its instance line is left as a comment or empty
        set fh [open $made r]; set text [read $fh]; close $fh
        if {[regexp -line {(?i)^\*.*(IS MISSING|symbol not found)} $text bad]} {
            fail "xschem netlist error for [file tail $sch]: $bad"
        }
        file rename -force $made $out
    } finally {
        file delete -force $tmp
    }
    return $out
}

# --- extracted view (issue 7) ------------------------------------------------------------------------------
# Under -view extracted a bench runs unchanged except that the subckts of the extracted cells (channel, dac8)
# come from build/pex (verify/pex.tcl) instead of the xschem netlist. Nothing falls back to the schematic: a
# missing, stale or mis-ported extracted netlist stops the run with its reason. The kind used for sign-off is
# C-only (c, hierarchical, schematic instance names); BEAMTRIM_PEX_KIND=rc selects the flat R+C netlist
# (doc/extraction.md).

proc ::runner::pex_cells {} { return {channel dac8} }

# build/pex (verify/pex.tcl writes it)
proc ::runner::pex_dir {} {
    variable build
    return [file join $build pex]
}

proc ::runner::pex_kind {} {
    set k [expr {[info exists ::env(BEAMTRIM_PEX_KIND)] && $::env(BEAMTRIM_PEX_KIND) ne "" ? $::env(BEAMTRIM_PEX_KIND) : "c"}]
    if {$k ni {c rc}} { fail "BEAMTRIM_PEX_KIND is '$k': c or rc" }
    return $k
}

# the extracted netlist of a cell, checked: present, newer than its layout, a .subckt CELL with these ports
proc ::runner::pex_netlist {cell ports} {
    variable build
    set kind [pex_kind]
    set f [file join [pex_dir] $cell.$kind.spice]
    if {![file exists $f]} { fail "extracted view: no extracted netlist $f (make pex, or tclsh verify/pex.tcl)" }
    set lay [expr {$cell eq "dac8" ? [file join $build layout dac8.mag] : [file join $build layout_channel $cell.mag]}]
    if {[file exists $lay] && [file mtime $lay] > [file mtime $f]} {
        fail "extracted view: $f is older than its layout [file tail $lay] (make pex)"
    }
    set fh [open $f r]; set text [read $fh]; close $fh
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $text -> xports]} {
        fail "extracted view: $f holds no .subckt $cell"
    }
    set xports [regexp -all -inline {\S+} $xports]
    if {[string tolower $xports] ne [string tolower $ports]} {
        fail "extracted view: port order of $f ($xports) differs from the schematic's ($ports)"
    }
    return $f
}

# bench netlist -> the same netlist with the extracted cells' subckts replaced by .include of build/pex;
# written beside it as NAME.extracted.spice. Raises if the bench holds none of the extracted cells.
proc ::runner::extracted_netlist {net} {
    set fh [open $net r]; set lines [split [read $fh] \n]; close $fh
    set out {}
    set skip ""
    set used {}
    foreach l $lines {
        if {$skip ne ""} {
            if {[regexp -nocase {^\s*\.ends\M} $l]} { set skip "" }
            continue
        }
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} $l -> name ports] && [string tolower $name] in [pex_cells]} {
            set name [string tolower $name]
            set f [pex_netlist $name [regexp -all -inline {\S+} $ports]]
            lappend out "* beam-trim extracted view: $name from $f" ".include $f"
            lappend used $name
            set skip $name
            continue
        }
        lappend out $l
    }
    if {![llength $used]} { fail "extracted view: [file tail $net] holds none of the extracted cells ([pex_cells])" }
    set x [file rootname $net].extracted.spice
    # another process may prepare the same bench: write aside, then rename
    set tmp $x.[pid]
    set fh [open $tmp w]; puts -nonewline $fh [join $out \n]; close $fh
    file rename -force $tmp $x
    return $x
}

# For scripts (sim/trim.tcl): the deck of BENCH in the extracted view, prepared as the runner runs it.
#   runner::extracted_deck trim_mc corner ss_mm temp -40 vdd 1.71 seed 1 runs 30   -> .../deck.spice
# (runner::prepare BENCH view extracted ... gives the whole job dict, deck included.)
proc ::runner::extracted_deck {bench args} {
    return [dict get [prepare $bench {*}$args view extracted] deck]
}

# --- deck ----------------------------------------------------------------------------------------------------

proc ::runner::deck {netlist opts} {
    set fh [open $netlist r]; set text [read $fh]; close $fh
    set map [list __CORNER__ [dict get $opts corner] __TEMP__ [dict get $opts temp] \
                 __VDD__ [dict get $opts vdd] __SEED__ [dict get $opts seed] \
                 __RUNS__ [dict get $opts runs] __VIEW__ [dict get $opts view] \
                 __FULL__ [expr {[dict get $opts mode] eq "full" ? 1 : 0}]]
    set text [string map $map $text]
    set lines [split $text \n]
    # models and conditions go right after the title line so every instance sees them
    set head [list [lindex $lines 0] \
                  "* beam-trim runner: corner [dict get $opts corner] temp [dict get $opts temp] vdd [dict get $opts vdd] seed [dict get $opts seed]" \
                  ".lib [model_lib [dict get $opts corner]] [dict get $opts corner]" \
                  ".temp [dict get $opts temp]"]
    foreach inc [dict get $opts includes] { lappend head ".include $inc" }
    # the corner's supply and run-time parameters override the bench's defaults: ngspice keeps the last .param
    # of a name, so a bench's own ".param vdd=1.8" would otherwise win at every corner
    set body [lrange $lines 1 end]
    set tail [list ".param vdd=[dict get $opts vdd]"]
    foreach {k v} [dict get $opts params] { lappend tail ".param $k=$v" }
    set endat [lsearch -regexp $body {^\s*\.end\s*$}]
    if {$endat < 0} { set endat [llength $body] }
    set body [concat [lrange $body 0 $endat-1] $tail [lrange $body $endat end]]
    return [join [concat $head $body] \n]
}

proc ::runner::workdir {bench opts} {
    variable build
    variable root
    set view [dict get $opts view]
    # an R+C run (BEAMTRIM_PEX_KIND=rc) keeps its own folder beside the sign-off C-only one
    if {$view eq "extracted" && [pex_kind] ne "c"} { append view -[pex_kind] }
    set tag [join [list $view [dict get $opts corner] [dict get $opts temp] [dict get $opts vdd] s[dict get $opts seed]] _]
    # jobs that differ only in parameters must not share a deck
    if {[llength [dict get $opts params]]} {
        append tag _p[format %08x [expr {[zlib crc32 [dict get $opts params]] & 0xffffffff}]]
    }
    # one run folder a worker: processes that run one bench at one corner at once (trim parts) name themselves
    if {[dict exists $opts worker] && [dict get $opts worker] ne ""} { append tag _w[dict get $opts worker] }
    set dir [file join $build sim $bench $tag]
    file mkdir $dir
    spiceinit $dir
    # the checked operating point that the channel benches source (sim/op_checked.ngs)
    file copy -force [file join $root sim op_checked.ngs] $dir
    return $dir
}

# --- parse ---------------------------------------------------------------------------------------------------

# One line of ngspice output -> {quantity value unit run}, or "" when it is not a RESULT line. A RESULT line of any
# other form (a field missing, or more fields: a vector printed where one number was meant) stops the run, as a
# figure that is not a number does: a figure is never dropped.
proc ::runner::result_row {where line} {
    if {![regexp {^RESULT(\s|$)} $line]} { return "" }
    if {![regexp {^RESULT\s+(\S+)\s+(\S+)\s+(\S+)(?:\s+(\S+))?\s*$} $line -> q v u r]} {
        fail "unparsable RESULT line in $where: '[string trim $line]' (RESULT quantity value unit ?run?)"
    }
    if {![string is double -strict $v] || [string match -nocase *nan* $v] || [string match -nocase *inf* $v]} {
        fail "ngspice gave no number for $q in $where: '$v'"
    }
    if {$r eq ""} { set r 0 }
    if {![string is double -strict $r]} { fail "unparsable RESULT line in $where: run '$r' is not a number: '[string trim $line]'" }
    return [list $q $v $u $r]
}

# Every promised figure in every run. A promise "q" is met by q or by any case q:c; a promise "q:c" (a figure
# promised per case) only by q:c itself or its sub-cases q:c:*, so another case of q does not stand in for it.
# "q:a|b|c" promises each of the cases q:a, q:b, q:c.
proc ::runner::promises {expect} {
    set out {}
    foreach q $expect {
        if {$q eq ""} continue
        if {[regexp {^(.*):([^:]*\|[^:]*)$} $q -> base alts]} {
            foreach a [split $alts |] {
                if {$a eq ""} { fail "promise '$q': an empty case" }
                lappend out $base:$a
            }
        } else { lappend out $q }
    }
    return $out
}

proc ::runner::check_promised {bench rows expect runs} {
    foreach q [promises $expect] {
        for {set r 0} {$r < $runs} {incr r} {
            set found 0
            foreach row $rows {
                if {([lindex $row 0] eq $q || [string match "$q:*" [lindex $row 0]]) && [lindex $row 3] == $r} { set found 1; break }
            }
            if {!$found} { fail "measurement '$q' missing from $bench output (run $r)" }
        }
    }
}

# Returns a list of {quantity value unit run}; raises on ngspice errors, a RESULT line it cannot read, or a missing
# promised figure.
proc ::runner::parse_log {bench log expect runs} {
    variable error_patterns
    variable convergence_patterns
    foreach line [split $log \n] {
        foreach p $convergence_patterns {
            if {[regexp $p $line]} { fail "ngspice did not converge in $bench: [string trim $line]" }
        }
    }
    foreach line [split $log \n] {
        foreach p $error_patterns {
            if {[regexp $p $line]} { fail "ngspice error in $bench: [string trim $line]" }
        }
    }
    set rows {}
    foreach line [split $log \n] {
        set row [result_row $bench $line]
        if {$row ne ""} { lappend rows $row }
    }
    check_promised $bench $rows $expect $runs
    return $rows
}

# --- run -----------------------------------------------------------------------------------------------------

proc ::runner::defaults {} {
    dict create view schematic corner tt temp 27 vdd 1.80 seed 1 runs 1 includes {} params {} mode ci worker ""
}

# Prepare one job: netlist (once per bench/view), deck, work folder. Returns a job dict.
proc ::runner::prepare {bench args} {
    variable build
    set opts [dict merge [defaults] $args]
    check_corner [dict get $opts corner] [dict get $opts temp] [dict get $opts vdd]
    set info [bench_info $bench]
    if {[dict get $opts view] ni {schematic extracted}} { fail "unknown view '[dict get $opts view]' (schematic, extracted)" }
    if {[dict exists $opts netlist]} {
        set net [dict get $opts netlist]
    } else {
        set net [netlist [dict get $info schematic] [file join $build netlist $bench]]
    }
    if {[dict get $opts view] eq "extracted"} { set net [extracted_netlist $net] }
    set dir [workdir $bench $opts]
    set deckfile [file join $dir deck.spice]
    set fh [open $deckfile w]; puts $fh [deck $net $opts]; close $fh
    set expect [split [dict get $info quantities] ,]
    return [dict create bench $bench opts $opts dir $dir deck $deckfile expect $expect]
}

proc ::runner::rows_of {job results} {
    set o [dict get $job opts]
    set out {}
    foreach r $results {
        lassign $r q v u run
        lappend out [list [dict get $job bench] [dict get $o view] [dict get $o corner] [dict get $o temp] \
                         [dict get $o vdd] $run [dict get $o seed] $q $v $u]
    }
    return $out
}

# Keeps the job's ngspice log and turns it into {quantity value unit run} rows, derived figures included.
proc ::runner::results_of {job log} {
    set fh [open [file join [dict get $job dir] ngspice.log] w]; puts $fh $log; close $fh
    set bench [dict get $job bench]
    return [derive::apply $bench [parse_log $bench $log [dict get $job expect] [dict get $job opts runs]]]
}

# Run one prepared job in the foreground.
proc ::runner::run_job {job} {
    set dir [dict get $job dir]
    set rc [catch {exec sh -c "cd [list $dir] && ngspice -b deck.spice" 2>@1} log]
    set res [results_of $job $log]
    if {$rc && ![llength $res]} { fail "ngspice failed on [dict get $job bench]: [lindex [split $log \n] end]" }
    return [rows_of $job $res]
}

proc ::runner::nproc {} {
    # BEAMTRIM_JOBS caps the parallel decks (a shared machine)
    if {[info exists ::env(BEAMTRIM_JOBS)] && [string is integer -strict $::env(BEAMTRIM_JOBS)]} { return $::env(BEAMTRIM_JOBS) }
    # GNU nproc honours OMP_NUM_THREADS, which the runner sets to 1 for its children
    if {[catch {exec env -u OMP_NUM_THREADS nproc} n]} { set n 2 }
    return $n
}

# Run prepared jobs in parallel (up to nproc), printing progress. Returns {rows errors}.
proc ::runner::run_parallel {jobs {label sim}} {
    variable pending
    variable done 0
    variable out {}
    variable errs {}
    set total [llength $jobs]
    set t0 [clock milliseconds]
    set queue $jobs
    set running 0
    set max [nproc]
    set ::runner::wake 0
    while {[llength $queue] || $running} {
        while {[llength $queue] && $running < $max} {
            set job [lindex $queue 0]
            set queue [lrange $queue 1 end]
            set dir [dict get $job dir]
            set ch [open "|sh -c {cd [list $dir] && ngspice -b deck.spice 2>&1; true}" r]
            fconfigure $ch -blocking 0
            set pending($ch) [list $job ""]
            fileevent $ch readable [list ::runner::collect $ch]
            incr running
        }
        vwait ::runner::wake
        set running [array size pending]
        set el [expr {([clock milliseconds]-$t0)/1000.0}]
        puts stderr [format "  %s: %d/%d runs done, %.1f s elapsed" $label $done $total $el]
    }
    return [list $out $errs]
}

proc ::runner::collect {ch} {
    variable pending
    variable done
    variable out
    variable errs
    lassign $pending($ch) job buf
    append buf [read $ch]
    if {![eof $ch]} { set pending($ch) [list $job $buf]; return }
    fconfigure $ch -blocking 1
    catch {close $ch}
    unset pending($ch)
    if {[catch {results_of $job $buf} res]} {
        set o [dict get $job opts]
        lappend errs "[dict get $job bench] [dict get $o corner] [dict get $o temp] [dict get $o vdd]: $res"
    } else {
        lappend out {*}[rows_of $job $res]
    }
    incr done
    set ::runner::wake 1
}

# --- results -------------------------------------------------------------------------------------------------

proc ::runner::write_results {file rows} {
    variable columns
    file mkdir [file dirname $file]
    set fh [open $file w]
    puts $fh [join $columns \t]
    foreach r $rows { puts $fh [join $r \t] }
    close $fh
}

proc ::runner::read_results {file} { read_tsv $file }

# --- a kept-loaded ngspice for many small analyses (trim search) -------------------------------------------

# Opens ngspice in pipe mode on a deck; the models load once. Returns the channel.
proc ::runner::session_open {deckfile} {
    set dir [file dirname $deckfile]
    set ch [open "|sh -c {cd [list $dir] && exec ngspice -p [list [file tail $deckfile]] 2>&1}" r+]
    fconfigure $ch -buffering line -blocking 1
    session_cmd $ch ""
    return $ch
}

# Sends commands, returns what ngspice printed up to a marker; raises on ngspice errors.
proc ::runner::session_cmd {ch cmds} {
    variable error_patterns
    set mark "__BT_DONE_[clock clicks]__"
    foreach c [split $cmds \n] { if {[string trim $c] ne ""} { puts $ch $c } }
    puts $ch "echo $mark"
    flush $ch
    set buf {}
    while {1} {
        if {[gets $ch line] < 0} {
            if {[eof $ch]} { fail "ngspice session ended: [join [lrange $buf end-3 end] { | }]" }
            continue
        }
        if {[string first $mark $line] >= 0 && ![string match "*echo $mark*" $line]} break
        lappend buf $line
    }
    foreach line $buf {
        foreach p $error_patterns {
            if {[regexp $p $line]} { fail "ngspice error in session: [string trim $line]" }
        }
    }
    return [join $buf \n]
}

proc ::runner::session_close {ch} {
    catch { puts $ch "quit"; flush $ch }
    catch {close $ch}
}

# RESULT lines from a session's output, as {quantity value unit run}; a RESULT line it cannot read stops the caller.
proc ::runner::session_results {text} {
    set rows {}
    foreach line [split $text \n] {
        set row [result_row session $line]
        if {$row ne ""} { lappend rows $row }
    }
    return $rows
}
