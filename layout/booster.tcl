# layout/booster.tcl: Magic Tcl generator of the booster block (xschem/booster.sch).
#
#   BT_LAYOUT_DIR=build/layout_booster magic -dnull -noconsole \
#       -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/booster.tcl
#
# Device list from the xschem netlist; every MOS finger an nf=1 kit device, resistors from the kit's
# xhigh_po generator; segments per device type and body net (bt::plan_auto), rows of at most 80 um,
# routed by the generic block builder (layout/lib.tcl, bt::block_build). Outputs in bt::layout_dir:
# booster.mag, booster.gds, booster.area.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout lib.tcl]

# OUTP/OUTN load the filter: their tracks and connectors get no minimum-pitch neighbour (bt::quiet)
set bt::quiet {OUTP OUTN}

# Fingers of devices a and b as A A B B A A B B ..., the second finger of each pair with source and drain
# swapped: a drain faces only the drain of its twin, never the other side's source (VSS/VDD) or output.
proc aabb {fs a b} {
    set fa [lmap f $fs { expr {[dict get $f dev] eq $a ? $f : [continue]} }]
    set fb [lmap f $fs { expr {[dict get $f dev] eq $b ? $f : [continue]} }]
    set mix {}
    foreach {a0 a1} $fa {b0 b1} $fb {
        foreach f [list $a0 $a1 $b0 $b1] k {0 1 0 1} {
            if {$f eq ""} continue
            if {$k} { set s [dict get $f s]; dict set f s [dict get $f d]; dict set f d $s }
            lappend mix $f
        }
    }
    set out {}; set done 0
    foreach f $fs {
        if {[dict get $f dev] in [list $a $b]} { if {!$done} { lappend out {*}$mix; set done 1 } } else { lappend out $f }
    }
    return $out
}

proc plan {fs} {
    set fs [aabb [aabb $fs XMB1 XMB2] XMPB1 XMPB2]
    # resistors last: next to the connectors, so their OUTP/OUTN tracks in the channel above are short
    set fs [concat [lmap f $fs { expr {[dict get $f kind] eq "res" ? [continue] : $f} }] [lmap f $fs { expr {[dict get $f kind] eq "res" ? $f : [continue]} }]]
    return [bt::plan_auto $fs [bt::u 80] {{XRL1 XRL2}}]
}
bt::block_main $root booster plan
quit -noprompt
