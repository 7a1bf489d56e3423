# layout/preamp.tcl: Magic Tcl generator of the preamp (xschem/preamp.sch).
#
#   BT_LAYOUT_DIR=build/layout_preamp magic -dnull -noconsole \
#       -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/preamp.tcl
#
# Input device XM1 (1500/0.15, nf 150): 150 nf=1 kit fingers of 10 um in one row, each finger with its own
# poly contact and its own met2 vertical to the IN track (met3), so the gate is strapped at every 10 um
# finger (low gate resistance: one 10/0.15 poly finger per contact); sources and drains by met2 to the
# x and VSS tracks; all 150 fingers side by side in one row at one orientation (matching); the fingers form the
# subcell preamp_m1 (use id m1), enclosed by a closed p+ guard ring (tap, li, met1) tied to VSS and to
# the row's tap strip (verify/guard_ring.tcl preamp m1). The other devices: segments per type and body
# net (bt::plan_auto), rows of at most 120 um. Feedback resistors XRF1/XRF2: kit res_xhigh_po_0p69
# generator (L=8). Outputs in bt::layout_dir: preamp.mag, preamp_m1.mag, .gds, .area.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout lib.tcl]

proc plan {fs} {
    set m1 {}; set rest {}
    foreach f $fs { if {[dict get $f dev] eq "XM1"} { lappend m1 $f } else { lappend rest $f } }
    set rows [bt::plan_auto $rest [bt::u 120] {{XRF1 XRF2}}]
    set m1 [bt::items_prep $m1 m1]
    set r1 [bt::pack_rows [list [list p VSS $m1]] [bt::u 400]]
    if {[llength $r1] != 1} { error "XM1 must fit one row" }
    return [list [dict create items [lindex $r1 0] sub m1 ring 1] {*}$rows]
}
bt::block_main $root preamp plan
quit -noprompt
