# The environment: every piece of the flow that could read HOME works with HOME a fresh empty folder (CI's may be
# one), and a kit other than sky130A is refused at every entry point with one line and no figure.
# Each tool check is a proc that returns "ok" or why not; each is also run on a planted fault, where it must not
# say ok (a missing rcfile, a netlist that differs, a package that does not exist, a script that is not there).
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set tclsh [info nameofexecutable]
set out [file join $root build tests environment]
file delete -force $out
file mkdir $out
source [file join $root sim kit.tcl]
set kit [::kit::dir]

# a fresh empty folder, to be HOME
proc fresh_home {name} {
    set h [file join $::out home_$name]
    file delete -force $h
    file mkdir $h
    return $h
}
# runs a command: {exit-code output}, the output as the command printed it (stdout and stderr)
# make as a user types it: under make test (a make) the sub-make would print make[1]: lines and inherit its flags
proc user_make_cmd {} { list env -u MAKELEVEL -u MAKEFLAGS -u MFLAGS make }
proc user_make {args} { sh {*}[user_make_cmd] {*}$args }
proc sh {args} {
    set rc [catch {exec {*}$args 2>@1} log]
    list [expr {$rc ? 1 : 0}] [regsub {\n?child process exited abnormally$} $log {}]
}
# the same with HOME set to HOME
proc in_home {home args} { sh env HOME=$home {*}$args }

proc check_setup {home} {
    lassign [in_home $home {*}[user_make_cmd] -s -C $::root setup] rc log
    if {$rc || ![string match "setup: ok*" [lindex [split [string trim $log] \n] end]]} { return "make setup: $log" }
    return ok
}

# the runner: xschem netlist, deck, ngspice, RESULT lines, results file (tests/cases/tb_good_divider.sch at tt)
proc check_runner {home} {
    set res [file join $::out good_divider.tsv]
    file delete -force $res
    lassign [in_home $home $::tclsh [file join $::root sim run.tcl] -registry [file join $::root tests cases benches.tsv] \
                 -bench good_divider -corner tt -temp 27 -vdd 1.8 -out $res] rc log
    if {$rc || ![file exists $res]} { return "run.tcl: $log" }
    set fh [open $res]; set t [read $fh]; close $fh
    if {![regexp -line {\tvb\t([^\t]+)\tV$} $t -> vb] || abs($vb - 0.5) > 1e-6} { return "vb not 0.5 V: $t" }
    return ok
}

proc check_magic {home rcfile} {
    set script [file join $::out magic_tech.tcl]
    set fh [open $script w]; puts $fh "puts \"tech=\[tech name\]\"\nquit -noprompt"; close $fh
    lassign [in_home $home magic -dnull -noconsole -rcfile $rcfile $script] rc log
    if {$rc || ![regexp -line {^tech=sky130A$} $log]} { return "magic: exit $rc, [lindex [regexp -inline -line {^tech=.*$} $log] 0]" }
    return ok
}

# netgen LVS with the kit's set-up file: an inverter against itself (or a copy with another width)
proc spice_inverter {name pw} {
    set f [file join $::out $name.spice]
    set fh [open $f w]
    puts $fh ".subckt inv a y vdd vss\nXM1 y a vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15"
    puts $fh "XM2 y a vdd vdd sky130_fd_pr__pfet_01v8 W=$pw L=0.15\n.ends"
    close $fh
    return $f
}
proc check_netgen {home pw} {
    set a [spice_inverter inv_a 2]
    set b [spice_inverter inv_b $pw]
    set rep [file join $::out netgen.out]
    file delete -force $rep
    lassign [in_home $home netgen -batch lvs "$a inv" "$b inv" [file join $::kit libs.tech netgen sky130A_setup.tcl] $rep] rc log
    if {$rc || ![file exists $rep]} { return "netgen: exit $rc" }
    set fh [open $rep]; set t [read $fh]; close $fh
    if {![string match "*Circuits match uniquely.*" $t] || [string match "*Property errors*" $t]} {
        return "netgen: [string trim [lindex [regexp -inline -line {^Final result.*$} $t] 0]] [expr {[string match "*Property errors*" $t] ? "property errors" : ""}]"
    }
    return ok
}

# klayout in batch: a box on met1 written to GDS and read back
proc check_klayout {home script} {
    set gds [file join $::out box.gds]
    file delete -force $gds
    lassign [in_home $home klayout -b -r $script -rd gds=$gds] rc log
    if {$rc || ![regexp -line {^shapes=1$} $log]} { return "klayout: exit $rc, [string trim $log]" }
    return ok
}
set klayout_script [file join $out box.py]
set fh [open $klayout_script w]
puts $fh {import pya
ly = pya.Layout()
ly.dbu = 0.001
ly.create_cell("t").shapes(ly.layer(68, 20)).insert(pya.Box(0, 0, 1000, 500))
ly.write(gds)
back = pya.Layout()
back.read(gds)
print("shapes=%d" % sum(1 for _ in back.top_cell().each_shape(back.layer(68, 20))))}
close $fh

proc check_tcl {home pkgs} {
    set script [file join $::out packages.tcl]
    set fh [open $script w]; puts $fh "foreach p [list $pkgs] { package require \$p }; puts loaded"; close $fh
    lassign [in_home $home $::tclsh $script] rc log
    if {$rc || [string trim $log] ne "loaded"} { return "tclsh: [string trim $log]" }
    return ok
}

proc check_cace {home} {
    lassign [in_home $home [file join $::root build venv bin cace] --version] rc log
    if {$rc || ![regexp -line {^cace 2\.13\.0$} [string trim $log]]} { return "cace: [string trim $log]" }
    return ok
}

test home-fresh {the tools below see HOME as the fresh empty folder} -body {
    set h [fresh_home probe]
    set before [lmap f [glob -nocomplain -tails -directory $h * .*] {expr {$f in {. ..} ? [continue] : $f}}]
    lassign [in_home $h $tclsh << {puts $env(HOME)}] rc log
    list [llength $before] $rc [expr {[string trim $log] eq $h}]
} -result {0 0 1}

test home-setup {make setup with HOME empty: ok (a second make setup, done here after make test's, is quick)} -body {
    check_setup [fresh_home setup]
} -result ok

test home-runner {xschem netlist and ngspice through the runner with HOME empty: the divider gives 0.5 V} -body {
    check_runner [fresh_home runner]
} -result ok

test home-magic {Magic in batch with the kit's rcfile and HOME empty loads sky130A; with a missing rcfile (planted) it does not} -body {
    list [check_magic [fresh_home magic] [file join $kit libs.tech magic sky130A.magicrc]] \
         [check_magic [fresh_home magic2] [file join $out no_such.magicrc]]
} -result {ok {magic: exit 0, tech=minimum}}

test home-netgen {netgen LVS with the kit's set-up and HOME empty: an inverter matches itself; another width (planted) does not} -body {
    list [check_netgen [fresh_home netgen] 2] [check_netgen [fresh_home netgen2] 3]
} -result {ok {netgen: Final result: Circuits match uniquely. property errors}}

test home-klayout {klayout -b with HOME empty writes and reads a GDS; a missing script (planted) fails} -body {
    list [check_klayout [fresh_home klayout] $klayout_script] \
         [string match "klayout: exit 1*" [check_klayout [fresh_home klayout2] [file join $out no_such.py]]]
} -result {ok 1}

test home-tcllib {tclsh with HOME empty finds json and math::statistics (tcllib); a package not installed (planted) fails} -body {
    list [check_tcl [fresh_home tcl] {json math::statistics}] \
         [string match "tclsh: can't find package no_such_package*" [check_tcl [fresh_home tcl2] {json no_such_package}]]
} -result {ok 1}

test home-cace {CACE in build/venv, the pinned 2.13.0, runs with HOME empty} -body {
    check_cace [fresh_home cace]
} -result ok

# --- the kit name: only sky130A; anything else is refused before any work, in one line naming where it looked ---------

# every file under build/results with its size and time: a refused run must leave this as it was
proc results_state {} {
    set s {}
    foreach f [lsort [glob -nocomplain -directory [file join $::root build results] *]] {
        lappend s [file tail $f] [file size $f] [file mtime $f]
    }
    return $s
}
set refusal "kit 'nokit' refused: Beam-Trim supports sky130A only (looked in [file join [file dirname $kit] nokit]: not installed there)"

test kit-nokit-setup {make setup with PDK=nokit: exit 1, one line naming the kit and where it looked, nothing else} -body {
    lassign [sh env PDK=nokit $tclsh [file join $root sim setup.tcl]] rc log
    list $rc [expr {$log eq "setup: $refusal"}]
} -result {1 1}

test kit-nokit-make {make channel PDK=nokit: non-zero, the one line and make's own, no figure written} -body {
    set before [results_state]
    set ds [file mtime [file join $root doc datasheet.md]]
    lassign [user_make -s -C $root channel PDK=nokit] rc log
    set lines [lsearch -all -inline -not [split [string trim $log] \n] "make: \*\*\* *"]
    list $rc [expr {$lines eq [list "setup: $refusal"]}] [expr {[results_state] eq $before}] \
        [expr {[file mtime [file join $root doc datasheet.md]] == $ds}]
} -result {1 1 1 1}

test kit-nokit-layout {make layout PDK=nokit: Magic refuses in the one line (layout/lib.tcl), no layout written} -body {
    set gds [file join $root build layout dac8.gds]
    set t [expr {[file exists $gds] ? [file mtime $gds] : 0}]
    lassign [user_make -s -C $root layout PDK=nokit] rc log
    set lines [lsearch -all -inline -not [split [string trim $log] \n] "make: \*\*\* *"]
    list $rc [expr {[lindex $lines end] eq "magicdnull: $refusal"}] [expr {([file exists $gds] ? [file mtime $gds] : 0) == $t}]
} -result {1 1 1}

# each script of the Makefile's that sources sim/runner.tcl, as make calls it. PATH without /usr/local/bin (where the
# machine's ngspice, xschem, magic, klayout and openvaf lie): were a script not to refuse, it would stop at its first
# tool in seconds, with another line, rather than run a sign-off step for minutes; check and datasheet write into
# build/tests then, not over build/check.tsv and doc/datasheet.md.
test kit-nokit-entries {with PDK=nokit each entry script exits 1 with the one line, and writes no figure} -body {
    set before [results_state]
    set bad {}
    foreach cmd [list {sim/run.tcl -bench supply_op -corner tt} {sim/signoff.tcl sim typical} \
                     {sim/trim.tcl -set ci -runs 30 -jobs 2} [list sim/check.tcl -out [file join $out check.tsv]] \
                     [list sim/datasheet.tcl -cace off -doc [file join $out datasheet.md]] analysis/hand.tcl \
                     {sim/noise.tcl plots} views/build_va.tcl sim/bench_session.tcl views/lef.tcl {verify/drc.tcl dac8} \
                     {verify/lvs.tcl dac8} {verify/guard_ring.tcl dac8 array} verify/pex.tcl verify/render.tcl verify/faults.tcl] {
        set script [lindex $cmd 0]
        lassign [sh env PDK=nokit PATH=/usr/bin:/bin $tclsh [file join $root $script] {*}[lrange $cmd 1 end]] rc log
        if {!$rc || $log ne "[file tail $script]: $refusal"} { lappend bad "$script: exit $rc: $log" }
    }
    list $bad [expr {[results_state] eq $before}]
} -result {{} 1}

# the same check passes the real kit, and names a kit that is not where PDK_ROOT says
test kit-check-discriminates {sky130A under PDK_ROOT passes; sky130A under a folder without it is refused, naming the folder} -body {
    set keep [array get ::env PDK*]
    set ::env(PDK) sky130A
    set good [::kit::refusal]
    set ::env(PDK_ROOT) [file join $out empty_root]
    set missing [::kit::refusal]
    array unset ::env PDK*
    array set ::env $keep
    list $good [string match "PDK missing: kit 'sky130A' not found at [file join $out empty_root sky130A] *" $missing]
} -result {{} 1}

cleanupTests
