# Layout of the channel blocks and the channel top (issue 6): layout/{bias,preamp,booster,filter,
# discriminator,channel}.tcl. layout/channel.tcl builds every block (one Magic process each) and the top
# cell into one layout folder; each cell then gets KLayout full deck + Magic drc(full) (verify/drc.tcl),
# netgen LVS (verify/lvs.tcl), the preamp's input device its guard-ring check, the channel its PNG.
# Every check is shown able to fail on a planted fault: a diff from tests/cases applied to a copy of the design
# (tests/plant.tcl) in build/test_layout_blocks/faults/<fault>, only the faulted block built and checked in it:
#   discriminator short  drain of XMI2N on net o4            -> LVS fails (netlists do not match)  (plant_discriminator_short.patch)
#   discriminator size   finger XM1A_f0 W=6 instead of 5      -> LVS property error                (plant_discriminator_size.patch)
#   booster spacing      load resistors 0.1 um apart          -> both DRC tools report errors      (plant_booster_spacing.patch)
#   preamp ring          guard ring of XM1 without top side   -> guard-ring check fails naming the top (plant_guard_ring_top.patch)
# The unfaulted layouts go to build/test_layout_blocks (BT_LAYOUT_DIR), never to build/layout.
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests plant.tcl]
set tclsh [info nameofexecutable]
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set lay [file join $root build test_layout_blocks]
set flay [file join $lay faults]
file delete -force $lay
file mkdir $lay $flay

# run a design tree's generator with its layouts in dir; returns its output
proc build {tree gen dir} {
    global magicrc
    set ::env(BT_LAYOUT_DIR) $dir
    set old [pwd]; cd $tree
    catch {exec magic -dnull -noconsole -rcfile $magicrc [file join $tree layout $gen.tcl] 2>@1} out
    cd $old
    return $out
}
# run a design tree's verify script on the layouts in dir; returns {exit-code output}
proc check {tree dir script args} {
    global tclsh
    set ::env(BT_LAYOUT_DIR) $dir
    set old [pwd]; cd $tree
    set rc [catch {exec $tclsh [file join $tree verify $script] {*}$args 2>@1} out]
    cd $old
    return [list $rc [string trim $out]]
}
# a copy of the design with one plant applied and the block built in the copy's build/layout; returns the copy
proc planted {name patch gen} {
    global flay
    set copy [plant::copy [file join $flay $name]]
    plant::apply $copy tests/cases/$patch
    set out [build $copy $gen [file join $copy build layout]]
    if {![regexp "LAYOUT $gen: " $out]} { error "$name: $gen not built: [lindex [split [string trim $out] \n] end]" }
    return $copy
}
set cells {bias preamp booster filter discriminator channel}

test blocks-build {channel generator builds the five blocks and the top cell, GDS of each written} -body {
    set out [build $root channel $lay]
    set r {}
    foreach c $cells { lappend r [expr {[regexp "LAYOUT $c: \[0-9.\]+ x \[0-9.\]+ um, area" $out] && [file exists [file join $lay $c.gds]]}] }
    set r
} -result {1 1 1 1 1 1}

foreach c $cells {
    test drc-$c "$c: 0 KLayout full-deck items, 0 Magic drc(full)" -body {
        check $root $lay drc.tcl $c
    } -result [list 0 "drc $c klayout 0\ndrc $c magic 0"]
    test lvs-$c "$c: netgen unique match, no property errors, pins" -body {
        check $root $lay lvs.tcl $c
    } -result [list 0 "lvs $c match"]
}

test guard-ring-input {preamp: input device XM1 (subcell m1) enclosed by a closed tap/li/met1 ring} -body {
    check $root $lay guard_ring.tcl preamp m1
} -result {0 {guard_ring preamp m1 closed}}

test render-channel {KLayout batch render of the channel into a PNG} -body {
    set png [file join $lay channel.png]
    lassign [check $root $lay render.tcl channel -out $png -width 800] rc out
    list $rc [file exists $png] [expr {[file exists $png] && [file size $png] > 10000}]
} -result {0 1 1}

test fault-short {discriminator with OUT's pull-down drain on o4: LVS fails} -body {
    set copy [planted short plant_discriminator_short.patch discriminator]
    lassign [check $copy [file join $copy build layout] lvs.tcl discriminator] rc out
    list $rc [regexp {FAIL: .*do not match} $out]
} -result {1 1}

test fault-size {discriminator with one input finger W=6: LVS property error} -body {
    set copy [planted size plant_discriminator_size.patch discriminator]
    lassign [check $copy [file join $copy build layout] lvs.tcl discriminator] rc out
    list $rc [regexp {FAIL: .*propert} $out]
} -result {1 1}

test fault-spacing {booster with resistors 0.1 um apart: both DRC tools report errors} -body {
    set copy [planted spacing plant_booster_spacing.patch booster]
    lassign [check $copy [file join $copy build layout] drc.tcl booster] rc out
    list $rc [regexp {klayout [1-9]} $out] [regexp {magic [1-9]} $out]
} -result {1 1 1}

test fault-ring {preamp with the input device's ring missing its top side: the check names it} -body {
    set copy [planted ring plant_guard_ring_top.patch preamp]
    lassign [check $copy [file join $copy build layout] guard_ring.tcl preamp m1] rc out
    list $rc [regexp {FAIL: \S+ top side} $out]
} -result {1 1}

cleanupTests
