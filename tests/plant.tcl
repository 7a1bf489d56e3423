# tests/plant.tcl: a copy of the design in a test's own run folder, and a planted test bug applied to that copy.
# A planted bug is never a switch in the product: the test copies the sources (verify/faults.tcl copy_design: the
# same sources the fault runner copies) and edits the copy, here with a unified diff from tests/cases
# (faults::apply_patch: the diff starts with the deliberate-test-bug lines and must apply exactly).
#   source tests/plant.tcl
#   set copy [plant::copy build/test_x/copy]              ;# fresh copy, its own build/ (models, results, netlists)
#   plant::apply $copy tests/cases/plant_name.patch       ;# error when it does not apply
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
