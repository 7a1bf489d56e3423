# layout/discriminator.tcl: Magic Tcl generator of the discriminator (xschem/discriminator.sch).
#
#   BT_LAYOUT_DIR=build/layout_discriminator magic -dnull -noconsole \
#       -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/discriminator.tcl
#
# Device list from the xschem netlist; every finger an nf=1 kit device (bt::fingers). NMOS fingers in
# p-tapped segments, PMOS fingers in n-tapped n-well segments (bt::plan_auto), the fingers of each
# differential pair and of its loads interleaved A B A B, rows of at most 60 um, routed by the
# generic block builder (layout/lib.tcl, bt::block_build). Outputs in bt::layout_dir: discriminator.mag,
# .gds, .area.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout lib.tcl]

# INP/INN are the filter's AP/AN: spaced tracks and connectors (bt::quiet)
set bt::quiet {INP INN}
proc plan {fs} {
    # differential pairs and their loads with interleaved fingers (A B A B ...)
    return [bt::plan_auto $fs [bt::u 60] {{XM1A XM1B} {XM1PA XM1PB} {XM1DA XM1DB} {XM2A XM2B} {XM2DA XM2DB} {XM2CA XM2CB}}]
}
bt::block_main $root discriminator plan
quit -noprompt
