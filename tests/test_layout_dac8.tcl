# Layout flow of the 8-bit DAC cell (issue 6): the generator layout/dac8.tcl builds dac8; verify/drc.tcl
# (KLayout full deck + Magic drc(full)), verify/lvs.tcl (netgen) and verify/guard_ring.tcl pass on it.
# Every check is shown able to fail on a planted fault: a diff from tests/cases applied to a copy of the design
# (tests/plant.tcl) in build/test_layout_dac8/<fault>, dac8 built and checked inside that copy (its figures stay in
# the copy's build/results):
#   spacing     met1 rails under minimum spacing  -> both DRC tools report errors   (plant_dac8_spacing.patch)
#   ring_top    guard ring without its top side   -> guard-ring check fails naming the top side (plant_guard_ring_top.patch)
#   open        drain of MSB unit MS14[0] cut      -> LVS fails (device/net mismatch) (plant_dac8_open.patch)
#   size        unit MS0[0] drawn W=1.2            -> LVS property error              (plant_dac8_size.patch)
# Run time about 1.5 minutes on 2 cores (KLayout DRC about 15 s per run, each layout build about 3 s).
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests plant.tcl]
set tclsh [info nameofexecutable]
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
# each tree's own build/layout (the design's, or a copy's)
unset -nocomplain ::env(BT_LAYOUT_DIR)
set work [file join $root build test_layout_dac8]
file delete -force $work

# build dac8 in a design tree (the design itself or a copy); returns the generator's LAYOUT line or the error
proc build {tree} {
    global magicrc
    set old [pwd]; cd $tree
    catch {exec magic -dnull -noconsole -rcfile $magicrc [file join $tree layout dac8.tcl] 2>@1} out
    cd $old
    if {[regexp {(LAYOUT dac8: [^\n]*um2[^\n]*)} $out -> l] && [file exists [file join $tree build layout dac8.gds]]} { return $l }
    return "build failed: [lindex [split [string trim $out] \n] end]"
}
# run a tree's verify script; returns {exit-code output}
proc check {tree script args} {
    global tclsh
    set old [pwd]; cd $tree
    set rc [catch {exec $tclsh [file join $tree verify $script] {*}$args 2>@1} out]
    cd $old
    return [list $rc [string trim $out]]
}
# a copy of the design with one plant applied and dac8 built in it; returns the copy
proc planted {name patch} {
    global work
    set copy [plant::copy [file join $work $name]]
    plant::apply $copy tests/cases/$patch
    set l [build $copy]
    if {![string match LAYOUT* $l]} { error "$name: $l" }
    return $copy
}

test layout-builds {the generator builds dac8 with 271 units, 89 dummies, GDS written} -body {
    set l [build $root]
    list [regexp {units 271, dummies 89} $l] [file exists [file join $root build layout dac8.mag]]
} -result {1 1}

test drc-clean {dac8: 0 KLayout full-deck items and 0 Magic drc(full) errors} -body {
    check $root drc.tcl dac8
} -result [list 0 "drc dac8 klayout 0\ndrc dac8 magic 0"]

test lvs-clean {dac8: netgen unique match, no property errors} -body {
    check $root lvs.tcl dac8
} -result {0 {lvs dac8 match}}

test guard-ring-closed {dac8: the unit array is enclosed by a closed tap/li/met1 ring} -body {
    check $root guard_ring.tcl dac8 array
} -result {0 {guard_ring dac8 array closed}}

test fault-spacing {planted spacing violation: both DRC tools report it, exit 1; the count stays in the copy} -body {
    set copy [planted spacing plant_dac8_spacing.patch]
    lassign [check $copy drc.tcl dac8] rc out
    # the design's own rows (drc-clean above) still say 0
    set fh [open [file join $root build results drc_dac8.layout.tsv]]; set real [read $fh]; close $fh
    list $rc [regexp {drc dac8 klayout ([1-9]\d*)} $out] [regexp {drc dac8 magic ([1-9]\d*)} $out] \
        [file exists [file join $copy build results drc_dac8.layout.tsv]] [regexp -all {\tdrc_errors:dac8:\S+\t0\t} $real]
} -result {1 1 1 1 2}

test fault-ring-side {guard ring without its top side: the check fails and names the top side} -body {
    set copy [planted ring_top plant_guard_ring_top.patch]
    lassign [check $copy guard_ring.tcl dac8 array] rc out
    list $rc [regexp {FAIL: \S+ top side} $out]
} -result {1 1}

test fault-open-msb {drain of an MSB unit cut: LVS fails} -body {
    set copy [planted open plant_dac8_open.patch]
    lassign [check $copy lvs.tcl dac8] rc out
    list $rc [regexp {lvs dac8 FAIL: .*(do not match|Mismatch)} $out]
} -result {1 1}

test fault-unit-size {one unit mis-sized: LVS reports a property error} -body {
    set copy [planted size plant_dac8_size.patch]
    lassign [check $copy lvs.tcl dac8] rc out
    list $rc [regexp {lvs dac8 FAIL: .*propert} $out]
} -result {1 1}

cleanupTests
