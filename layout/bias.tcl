# layout/bias.tcl: Magic Tcl generator of the bias block (xschem/bias.sch).
#
#   BT_LAYOUT_DIR=build/layout_bias magic -dnull -noconsole \
#       -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bias.tcl
#
# Device list from the xschem netlist; every MOS finger an nf=1 kit device, resistors from the kit's
# xhigh_po generator; segments per device type and body net (bt::plan_auto), rows of at most 40 um,
# routed by the generic block builder (layout/lib.tcl, bt::block_build). Outputs in bt::layout_dir:
# bias.mag, bias.gds, bias.area.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout lib.tcl]

proc plan {fs} { return [bt::plan_auto $fs [bt::u 40] {}] }
bt::block_main $root bias plan
quit -noprompt
