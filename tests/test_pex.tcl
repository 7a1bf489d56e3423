# The extracted view (issue 7): the runner takes the channel and dac8 from build/pex and never falls back to the
# schematic; verify/pex.tcl refuses an extraction whose devices or ports differ from the schematic; make check
# holds the extracted view apart. Each check is proven by planting the fault it guards. The runner's checks take
# their planted netlists from the build/pex of a copy of the design (tests/plant.tcl), read by the copy's runner.
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set tclsh [info nameofexecutable]
source [file join $root sim runner.tcl]
source [file join $root tests plant.tcl]
set tmp [file join $root build tests pex]
file delete -force $tmp
file mkdir $tmp

proc write {f text} { file mkdir [file dirname $f]; set fh [open $f w]; puts -nonewline $fh $text; close $fh; return $f }
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc errof {script} { if {[catch {uplevel 1 $script} m]} { return $m }; return "no error" }
# what a test needs built is built here when it is missing (make test builds it before the tests)
proc need {file args} {
    global root
    if {![file exists $file]} { catch {exec {*}$args 2>@1} out; if {![file exists $file]} { error "cannot build [file tail $file]: [lindex [split $out \n] end]" } }
    return $file
}
need [file join $root build layout_channel channel.mag] make -C $root -s layout

set chports {IN CAL IREF RF25 S0 S1 S2 AP AN DOUT VDD VSS}
# a bench netlist as xschem writes it: the bench, then the channel subckt and one of its blocks
set bench [write [file join $tmp net tb.spice] "** bench
xch in cal iref rf25 s0 s1 s2 ap an dout vdd GND channel
VDD vdd GND 1.8
.subckt channel [join $chports]
xbias IREF nb pb idisc VDD VSS bias
.ends
.subckt bias IREF NB PB IDISC VDD VSS
XMR IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1
.ends
.end
"]
set good "* planted\n.subckt channel [join $chports]\nR1 IN VSS 1k\n.ends\n"
# the copy: its build/pex takes the planted netlists, its layout is the product's channel.mag (same time stamp)
set copy [plant::copy [file join $tmp copy]]
set pexdir [file join $copy build pex]
set mag [file join $root build layout_channel channel.mag]
file mkdir [file join $copy build layout_channel]
file copy $mag [file join $copy build layout_channel channel.mag]
file mtime [file join $copy build layout_channel channel.mag] [file mtime $mag]
set runner_of_copy [plant::interp $copy sim/runner.tcl]
# a command of the copy's runner
proc copied {args} { global runner_of_copy; $runner_of_copy eval $args }

test missing-netlist {no build/pex netlist: the extracted view stops with the reason, no schematic fallback} -body {
    file delete -force $pexdir
    errof { copied runner::extracted_netlist $bench }
} -match glob -result {extracted view: no extracted netlist */build/tests/pex/copy/build/pex/channel.c.spice*}

test replaced {the channel subckt is replaced by the extracted one; the bench and the other subckts stay} -body {
    write [file join $pexdir channel.c.spice] $good
    set t [slurp [copied runner::extracted_netlist $bench]]
    list [regexp -line {^\.subckt channel } $t] [regexp -line "^\\.include [file join $pexdir channel.c.spice]\$" $t] \
        [regexp -line {^xch in cal .* channel$} $t] [regexp -line {^\.subckt bias } $t]
} -result {0 1 1 1}

test port-order {an extracted subckt whose ports are not in the symbol's order is refused} -body {
    write [file join $pexdir channel.c.spice] "* planted\n.subckt channel CAL IN [join [lrange $chports 2 end]]\n.ends\n"
    errof { copied runner::extracted_netlist $bench }
} -match glob -result {extracted view: port order of *channel.c.spice (CAL IN *) differs from the schematic's (IN CAL *)}

test no-subckt {an extracted file without the subckt is refused} -body {
    write [file join $pexdir channel.c.spice] "* planted\n.subckt other [join $chports]\n.ends\n"
    errof { copied runner::extracted_netlist $bench }
} -match glob -result {extracted view: * holds no .subckt channel}

test stale {an extraction older than its layout is refused} -body {
    set f [write [file join $pexdir channel.c.spice] $good]
    file mtime $f [expr {[file mtime [file join $copy build layout_channel channel.mag]] - 60}]
    errof { copied runner::extracted_netlist $bench }
} -match glob -result {extracted view: * is older than its layout channel.mag (make pex)}

test kind {the R+C kind is chosen by BEAMTRIM_PEX_KIND and is refused when absent; a bad kind is refused} -body {
    write [file join $pexdir channel.c.spice] $good
    # set where it is read: an interpreter sees another's unset of env as a variable it cannot read
    copied set ::env(BEAMTRIM_PEX_KIND) rc
    set a [errof { copied runner::extracted_netlist $bench }]
    copied set ::env(BEAMTRIM_PEX_KIND) lumped
    set b [errof { copied runner::extracted_netlist $bench }]
    copied unset ::env(BEAMTRIM_PEX_KIND)
    list [string match "*no extracted netlist*channel.rc.spice*" $a] $b
} -result {1 {BEAMTRIM_PEX_KIND is 'lumped': c or rc}}

test no-cell {a bench without channel or dac8 cannot run extracted} -body {
    set n [write [file join $tmp net tb_dev.spice] "** device bench\nM1 d g 0 0 nmos\n.end\n"]
    errof { runner::extracted_netlist $n }
} -result {extracted view: tb_dev.spice holds none of the extracted cells (channel dac8)}

test unknown-view {an unknown view is refused} -body {
    errof { runner::prepare charge_response view layout netlist $bench }
} -result {unknown view 'layout' (schematic, extracted)}

test deck {prepare with view extracted: the deck includes the extracted channel; extracted_deck gives its path} -body {
    write [file join $pexdir channel.c.spice] $good
    set d [copied runner::extracted_deck charge_response netlist $bench corner ss temp -40 vdd 1.71]
    list [file tail [file dirname $d]] [regexp -line "^\\.include [file join $pexdir channel.c.spice]\$" [slurp $d]]
} -result {extracted_ss_-40_1.71_s1 1}

# the command line: a missing extraction fails with its reason and leaves no figures (no ngspice run)
test cli-missing {run.tcl -view extracted without build/pex: exit 1, named reason, no results file} -body {
    file delete -force $pexdir
    set out [file join $tmp cr.extracted.tsv]
    set rc [catch {plant::exec $copy $tclsh sim/run.tcl -bench charge_response -view extracted -corner tt -out $out} msg]
    list $rc [string match "*extracted view: no extracted netlist*/copy/build/pex/channel.c.spice*" $msg] [file exists $out]
} -result {1 1 0}
interp delete $runner_of_copy

# --- verify/pex.tcl checks on planted extractions (needs a previous make pex: build/pex/channel/c) -------------
set raw [file join $root build pex channel c channel.raw.spice]
set schnet [file join $root build pex channel sch channel.spice]
set cnet [file join $root build pex channel.c.spice]
foreach f [list $raw $schnet $cnet] { need $f [info nameofexecutable] [file join $root verify pex.tcl] channel }
source [file join $root verify pex.tcl]
set pex::out [file join $tmp pexout]
file mkdir [file join $pex::out channel sch]
file copy -force $schnet [file join $pex::out channel sch channel.spice]
set rawtext [slurp $raw]
proc planted {map} {
    global rawtext tmp
    set t [string map $map $rawtext]
    if {$t eq $rawtext} { error "planting changed nothing" }
    return [write [file join $tmp planted.raw.spice] $t]
}

test c-clean {the unplanted extraction regroups into the schematic's devices} -body {
    lassign [pex::hier channel $raw] f tally ncap
    set t [slurp $f]
    list [regexp -line {^XM1 x IN VSS VSS sky130_fd_pr__nfet_01v8 w=1500 l=0.15 nf=150 } $t] \
        [regexp -line {^\.subckt channel IN CAL IREF RF25 S0 S1 S2 AP AN DOUT VDD VSS$} $t] [regexp -line {^xpre IN RF25 nb pb pout vref VDD VSS} $t]
} -result {1 1 1}

test c-finger-lost {a finger missing from the layout: W and nf differ from the schematic} -body {
    set t [regsub -line {^XXM1_f7 .*$} $rawtext {}]
    write [file join $tmp planted.raw.spice] $t
    errof { pex::hier channel [file join $tmp planted.raw.spice] }
} -match glob -result {pex channel FAIL: c: preamp/XM1: extracted sky130_fd_pr__nfet_01v8 W=1490.0 L=0.15 nf=149, schematic * W=1500 L=0.15 nf=150}

test c-not-parallel {a finger whose gate is on another net is not merged into its device} -body {
    regexp -line {^XXM1_f7 (\S+) (\S+) (\S+) (\S+) (\S+)(.*)$} $rawtext line d g s b cellname
    set t [string map [list $line "XXM1_f7 $d $g $s VSS_planted $cellname"] $rawtext]
    write [file join $tmp planted.raw.spice] $t
    errof { pex::hier channel [file join $tmp planted.raw.spice] }
} -match glob -result {pex channel FAIL: c: preamp/XM1: finger XM1_f7 not parallel*}

test c-port {a layout whose top port is renamed is refused} -body {
    errof { pex::hier channel [planted {".subckt channel IN CAL IREF" ".subckt channel IN CALX IREF"}] }
} -match glob -result {pex channel FAIL: c: *}

test c-netgen {netgen holds the regrouped netlist against the schematic: a planted rewiring is caught} -body {
    lassign [pex::hier channel $raw] f
    set ok [errof { pex::netgen_check channel $f }]
    set t [string map {"\nXM1 x IN VSS VSS " "\nXM1 x RF25 VSS VSS "} [slurp $f]]
    write $f $t
    list $ok [errof { pex::netgen_check channel $f }]
} -match glob -result {{no error} {pex channel FAIL: c: netgen: the regrouped netlist does not match the schematic*}}

test rc-merged {an extracted device with m>1 (one mismatch draw for several) is refused} -body {
    set f [write [file join $tmp merged.raw.spice] ".subckt channel_flat [join $chports]\nX0 AP IN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 m=2\n.ends\n"]
    errof { pex::finish channel rc $f channel_flat }
} -match glob -result {pex channel FAIL: rc netlist: merged devices (one mismatch draw for several): *m=2*}

test rc-reconcile {a net of the C-only netlist absent from the R+C one is refused} -body {
    set body [list ".subckt x A B" "R1 A.t0 A 1" "C1 A.t0 B 1f" ".ends"]
    errof { pex::reconcile channel $body [dict create {A B} 2.0 {A Z} 1.0] }
} -result {pex channel FAIL: rc netlist has no node of net Z (C-only has it)}

test rc-scale {R+C capacitances are scaled to the C-only pair totals} -body {
    set body [list ".subckt x A B" "R1 A.t0 A 1" "C1 A.t0 B 1f" "C2 A B 3f" ".ends"]
    set out [pex::reconcile channel $body [dict create {A B} 2.0]]
    lmap l [lsearch -all -inline $out C*] { lindex $l 3 }
} -result {0.5f 1.5f}

# --- mismatch: extracted instances of one size draw independently at *_mm, identically at tt -----------------
proc mm_pair {corner} {
    global cnet tmp root
    set t [slurp $cnet]
    regexp -line {^XM3NA (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__nfet_01v8 .*)$} $t -> d g s b rest
    set dir [file join $tmp mm_$corner]
    file mkdir $dir
    runner::spiceinit $dir
    write [file join $dir deck.spice] "* two extracted instances of one size
.lib [runner::model_lib $corner] $corner
V1 d 0 0.9
V2 g 0 0.9
XA da g 0 0 $rest
XB db g 0 0 $rest
VA d da 0
VB d db 0
.control
op
echo RESULT ia \$&i(va)
echo RESULT ib \$&i(vb)
.endc
.end
"
    catch {exec sh -c "cd [list $dir] && ngspice -b deck.spice" 2>@1} log
    regexp {RESULT ia (\S+)} $log -> ia
    regexp {RESULT ib (\S+)} $log -> ib
    return [list $ia $ib]
}
test mm-independent {at tt_mm two extracted instances of the same size carry different mismatch draws} -body {
    lassign [mm_pair tt_mm] a b
    expr {abs($a - $b) > 1e-4 * abs($a)}
} -result 1
test mm-control {at tt the same two instances carry the same current (the difference above is mismatch)} -body {
    lassign [mm_pair tt] a b
    expr {abs($a - $b) <= 1e-9 * abs($a)}
} -result 1

# --- make check: the extracted view is its own column, missing is FAIL, schematic beside it -------------------
test check-side-by-side {schematic and extracted of one row and corner on adjacent lines, change in %} -body {
    set rd [file join $tmp results]
    file mkdir $rd
    runner::write_results [file join $rd charge_response.schematic.tsv] [list {charge_response schematic tt 27 1.80 0 1 gain 60 mV/fC}]
    runner::write_results [file join $rd charge_response.extracted.tsv] [list {charge_response extracted tt 27 1.80 0 1 gain 54 mV/fC}]
    catch {exec $tclsh [file join $root sim check.tcl] -results $rd -out [file join $tmp check.tsv] 2>@1} out
    set l [lsearch -all -inline -regexp [split $out \n] {^gain\s}]
    list [lindex [lindex $l 0] 1] [lindex [lindex $l 1] 1] [regexp {schematic 60, largest change -10.0 % \(gain\)} [lindex $l 1]] \
        [regexp {\s(FAIL)\s+(-|listed)\s+missing} [lindex $l 3]] [regexp -line {^  gain\s+tt 27 1.80\s+60 PASS\s+54 PASS\s+largest change -10.0 % \(gain\)} $out]
} -result {schematic extracted 1 1 1}

test pex-drops-floating-caps {a capacitor to a node that only capacitors touch is dropped (no DC path: singular matrix in a Newton op); capacitors between connected nodes, ports and instance pins stay} -body {
    if {![llength [info commands pex::drop_floating]]} { source [file join $root verify pex.tcl] }
    set body [list ".subckt top A B VSS" "XM1 A g VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15" "xsub g B VSS sub" \
                  "C1 A g 1f" "C2 VSS lone 2f" "C3 lone B -1f" "C4 B VSS 1f" ".ends" ""]
    set kept [pex::drop_floating $body]
    list [lmap l $kept {expr {[string match C* $l] ? [lindex $l 0] : [continue]}}] [lmap l $pex::dropped_floating {lindex $l 0}]
} -result {{C1 C4} {C2 C3}}

cleanupTests
