# Layout flow of the 8-bit DAC cell (issue 6): the generator layout/dac8.tcl builds dac8; verify/drc.tcl
# (KLayout full deck + Magic drc(full)), verify/lvs.tcl (netgen) and verify/guard_ring.tcl pass on it.
# Every check is shown able to fail on a planted fault the generator draws itself (BT_FAULT):
#   spacing     met1 rails under minimum spacing  -> both DRC tools report errors
#   ring_top    guard ring without its top side   -> guard-ring check fails naming the top side
#   open        drain of MSB unit MS14[0] cut      -> LVS fails (device/net mismatch)
#   size        unit MS0[0] drawn W=1.2            -> LVS property error
# Run time about 1.5 minutes on 2 cores (KLayout DRC about 15 s per run, each layout build about 3 s).
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set tclsh [info nameofexecutable]
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

# build a layout (fault "" = the real cell); returns the generator's LAYOUT line or the error
proc build {fault} {
    global root magicrc
    set ::env(BT_FAULT) $fault
    catch {exec magic -dnull -noconsole -rcfile $magicrc [file join $root layout dac8.tcl] 2>@1} out
    unset ::env(BT_FAULT)
    set top [expr {$fault eq "" ? "dac8" : "dac8_$fault"}]
    if {[regexp "(LAYOUT $top: \[^\n\]*um2\[^\n\]*)" $out -> l] && [file exists [file join $root build layout $top.gds]]} { return $l }
    return "build failed: [lindex [split [string trim $out] \n] end]"
}
# run a verify script; returns {exit-code output}
proc check {script args} {
    global root tclsh
    set rc [catch {exec $tclsh [file join $root verify $script] {*}$args 2>@1} out]
    return [list $rc [string trim $out]]
}

test layout-builds {the generator builds dac8 with 271 units, 89 dummies, GDS written} -body {
    set l [build ""]
    list [regexp {units 271, dummies 89} $l] [file exists [file join $root build layout dac8.mag]]
} -result {1 1}

test drc-clean {dac8: 0 KLayout full-deck items and 0 Magic drc(full) errors} -body {
    check drc.tcl dac8
} -result [list 0 "drc dac8 klayout 0\ndrc dac8 magic 0"]

test lvs-clean {dac8: netgen unique match, no property errors} -body {
    check lvs.tcl dac8
} -result {0 {lvs dac8 match}}

test guard-ring-closed {dac8: the unit array is enclosed by a closed tap/li/met1 ring} -body {
    check guard_ring.tcl dac8 array
} -result {0 {guard_ring dac8 array closed}}

test fault-spacing {planted spacing violation: both DRC tools report it, exit 1} -body {
    build spacing
    lassign [check drc.tcl dac8_spacing] rc out
    list $rc [regexp {drc dac8_spacing klayout ([1-9]\d*)} $out] [regexp {drc dac8_spacing magic ([1-9]\d*)} $out]
} -result {1 1 1}

test fault-ring-side {guard ring without its top side: the check fails and names the top side} -body {
    build ring_top
    lassign [check guard_ring.tcl dac8_ring_top array] rc out
    list $rc [regexp {FAIL: \S+ top side} $out]
} -result {1 1}

test fault-open-msb {drain of an MSB unit cut: LVS fails} -body {
    build open
    lassign [check lvs.tcl dac8_open dac8] rc out
    list $rc [regexp {lvs dac8_open FAIL: .*(do not match|Mismatch)} $out]
} -result {1 1}

test fault-unit-size {one unit mis-sized: LVS reports a property error} -body {
    build size
    lassign [check lvs.tcl dac8_size dac8] rc out
    list $rc [regexp {lvs dac8_size FAIL: .*propert} $out]
} -result {1 1}

cleanupTests
