# tests/plant.tcl: a copy of the design in a test's own run folder, and a planted test bug applied to that copy.
# A planted bug is never a switch in the product: the test copies the sources (verify/faults.tcl copy_design: the
# same sources the fault runner copies) and edits the copy, here with a unified diff from tests/cases
# (faults::apply_patch: the diff starts with the deliberate-test-bug lines and must apply exactly).
#   source tests/plant.tcl
#   set copy [plant::copy build/test_x/copy]              ;# fresh copy, its own build/ (models, results, netlists)
#   plant::apply $copy tests/cases/plant_name.patch       ;# error when it does not apply
#   plant::exec $copy $tclsh sim/run.tcl ...              ;# the copy's script, run in the copy (also plant::pipe)
#   set i [plant::interp $copy sim/runner.tcl]            ;# the copy's procs in an interpreter of their own
# Scripts run in the copy (cd $copy; tclsh sim/run.tcl ...) write only under the copy.
namespace eval ::plant {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}
if {[info commands ::faults::copy_design] eq ""} { source [file join $::plant::root verify faults.tcl] }

proc ::plant::copy {dest} {
    variable root
    set dest [file normalize $dest]
    ::faults::copy_design $root $dest
    return $dest
}

proc ::plant::apply {copy pfile} {
    variable root
    return [::faults::apply_patch $copy [file normalize [file join $root $pfile]]]
}

# A command run with the copy as its working folder (its relative paths are the copy's; faults::run_in, as the
# fault runner runs its checks): plant::exec COPY cmd ... returns what it printed; an error (with that output) when
# it exits non-zero. plant::pipe COPY cmd ... starts it on a read pipe (output and errors) and returns the channel.
# The caller's folder is kept.
proc ::plant::exec {copy args} {
    lassign [::faults::run_in $copy {*}$args] rc out
    if {$rc} { error $out }
    return $out
}
proc ::plant::pipe {copy args} {
    set here [pwd]
    cd $copy
    try { return [open |[concat $args [list 2>@1]] r] } finally { cd $here }
}

# The copy's own Tcl scripts loaded in an interpreter of their own (a proc of the copy answers from the copy's
# sources and writes under the copy's build/): set i [plant::interp COPY sim/runner.tcl]; $i eval {...};
# interp delete $i.
proc ::plant::interp {copy args} {
    set i [::interp create]
    foreach f $args { $i eval [list source [file join $copy $f]] }
    return $i
}
