# layout/filter.tcl: Magic Tcl generator of the filter block (xschem/filter.sch).
#
#   BT_LAYOUT_DIR=build/layout_filter magic -dnull -noconsole \
#       -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/filter.tcl
#
# Device list from the xschem netlist; every MOS finger an nf=1 kit device, resistors from the kit's
# xhigh_po generator; segments per device type and body net (bt::plan_auto), rows of at most 70 um,
# routed by the generic block builder (layout/lib.tcl, bt::block_build). Outputs in bt::layout_dir:
# filter.mag, filter.gds, filter.area.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout lib.tcl]

proc plan {fs fault} { return [bt::plan_auto $fs [bt::u 70] {{XC1P XC1N} {XC2P XC2N} {XC3P XC3N}}] }
bt::block_main $root filter plan
quit -noprompt
