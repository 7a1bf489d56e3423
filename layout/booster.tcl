# layout/booster.tcl: Magic Tcl generator of the booster block (xschem/booster.sch).
#
#   BT_LAYOUT_DIR=build/layout_booster magic -dnull -noconsole \
#       -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/booster.tcl
#
# Device list from the xschem netlist; every MOS finger an nf=1 kit device, resistors from the kit's
# xhigh_po generator; segments per device type and body net (bt::plan_auto), rows of at most 80 um,
# routed by the generic block builder (layout/lib.tcl, bt::block_build). Outputs in bt::layout_dir:
# booster.mag, booster.gds, booster.area. Planted fault BT_FAULT=spacing (top booster_spacing): the two
# load resistors 0.1 um apart instead of 2 um (xhigh_po/poly spacing: both DRC tools must report it).
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout lib.tcl]

proc plan {fs fault} {
    if {$fault eq "spacing"} { set fs [lmap f $fs { if {[dict get $f kind] eq "res"} { dict set f pitch 20 }; set f }] }
    return [bt::plan_auto $fs [bt::u 80] {{XMB1 XMB2} {XMPB1 XMPB2} {XRL1 XRL2}}]
}
bt::block_main $root booster plan
quit -noprompt
