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

# AP/AN carry the filter's own capacitance: wiring on them slows the shaper (bt::quiet: spaced tracks/connectors)
set bt::quiet {AP AN}
# The AP capacitors in the bottom row, the AN capacitors in the row above it, the switches and keepers on
# top: each of AP/AN is then on one short track in one channel, and its connector to the pin is short.
proc plan {fs} {
    set rows {}
    set caps {}
    foreach grp {{XC0P XC1P XC2P XC3P} {XC0N XC1N XC2N XC3N}} {
        lappend rows {*}[bt::plan_auto [lmap f $fs { expr {[dict get $f dev] in $grp ? $f : [continue]} }] [bt::u 100]]
        lappend caps {*}$grp
    }
    lappend rows {*}[bt::plan_auto [lmap f $fs { expr {[dict get $f dev] in $caps ? [continue] : $f} }] [bt::u 90]]
    return $rows
}
bt::block_main $root filter plan
quit -noprompt
