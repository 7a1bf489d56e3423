# LEF of the channel (views/lef.tcl, issue 9): written by Magic from the generated layout, it must carry every
# pin of xschem/channel.sym with the right DIRECTION (in INPUT, out OUTPUT, inout INOUT) and USE (VDD POWER,
# VSS GROUND, else SIGNAL), no pin the symbol lacks, a pin shape inside the macro, and a SIZE/ORIGIN equal to the
# layout's bounding box as KLayout reads it from the GDS (an independent reader), within 1 nm. The committed
# views/channel.lef must agree with the fresh one. Planted faults (tests/cases/lef_fault_*.dict: a pin taken out,
# a wrong size, a wrong USE/DIRECTION), each applied to a copy of the fresh LEF, must fail the check for their reason.
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root views lef.tcl]
set t_start [clock milliseconds]
set dir [file join $root build tests lef]
file delete -force $dir
file mkdir $dir
set layout [file join $root build layout_channel]
# a fresh clone has no layout yet: build it (make layout, about a minute)
if {![file exists [file join $layout channel.mag]] || ![file exists [file join $layout channel.gds]]} {
    exec make -s -C $root layout 2>@1
}

# bounding box of the top cell from the GDS, by KLayout
proc gds_bbox {gds top} {
    global dir
    set py [file join $dir bbox.py]
    set fh [open $py w]
    puts $fh "import pya\nly = pya.Layout()\nly.read('$gds')\nb = ly.cell('$top').dbbox()\nprint('BBOX %.4f %.4f %.4f %.4f' % (b.left, b.bottom, b.right, b.top))"
    close $fh
    set out [exec klayout -b -r $py 2>@1]
    if {![regexp {BBOX (\S+) (\S+) (\S+) (\S+)} $out -> x1 y1 x2 y2]} { error "klayout gave no bbox: $out" }
    return [list $x1 $y1 $x2 $y2]
}

# The check: list of failures (empty = pass) of a parsed LEF against the symbol and a bounding box.
proc check_lef {d bbox} {
    set bad {}
    lassign $bbox x1 y1 x2 y2
    if {[dict get $d macro] ne "channel"} { lappend bad "MACRO [dict get $d macro], not channel" }
    lassign [dict get $d size] w h
    if {$w eq "" || abs($w - ($x2 - $x1)) > 0.001 || abs($h - ($y2 - $y1)) > 0.001} {
        lappend bad [format "SIZE %s BY %s against the layout's %.3f BY %.3f" $w $h [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    }
    lassign [dict get $d origin] ox oy
    if {$ox eq "" || abs($ox + $x1) > 0.001 || abs($oy + $y1) > 0.001} { lappend bad "ORIGIN $ox $oy against the layout's corner $x1 $y1" }
    set pins [dict get $d pins]
    set names {}
    foreach p [lef::symbol_pins] {
        lassign $p n sdir use
        lappend names $n
        if {![dict exists $pins $n]} { lappend bad "pin $n missing"; continue }
        set want [lef::direction $sdir]
        set got [dict get $pins $n direction]
        if {$got ne $want} { lappend bad "$n DIRECTION [expr {$got eq {} ? {none} : $got}], symbol says $want" }
        set got [dict get $pins $n use]
        if {$got ne [string toupper $use]} { lappend bad "$n USE [expr {$got eq {} ? {none} : $got}], want [string toupper $use]" }
        set rects [dict get $pins $n rects]
        if {![llength $rects]} { lappend bad "$n has no pin shape" }
        foreach r $rects {
            lassign $r l rx1 ry1 rx2 ry2
            # LEF shapes are in the cell's coordinates: the macro spans -ORIGIN .. -ORIGIN + SIZE
            if {$rx1 < -$ox - 0.001 || $ry1 < -$oy - 0.001 || $rx2 > -$ox + $w + 0.001 || $ry2 > -$oy + $h + 0.001} { lappend bad "$n shape outside the macro" }
        }
    }
    foreach n [dict keys $pins] { if {$n ni $names} { lappend bad "pin $n not in the symbol" } }
    return $bad
}

# apply a planted fault (tests/cases/lef_fault_*.dict) to the text of a LEF
proc plant {text fault} {
    switch -- [dict get $fault fault] {
        remove_pin {
            set n [dict get $fault pin]
            regexp "  PIN $n\n.*?\n  END $n\n" $text blk
            set text [string map [list $blk ""] $text]
        }
        grow_size {
            regexp -line {^\s*SIZE\s+(\S+)\s+BY} $text -> w
            regsub -line {^(\s*SIZE\s+)\S+} $text "\\1[format %.3f [expr {$w + [dict get $fault dx]}]]" text
        }
        edit_pins {
            dict for {n e} [dict get $fault edits] {
                regexp "  PIN $n\n.*?\n  END $n\n" $text blk
                set new $blk
                if {[dict exists $e use]} { regsub {USE \S+ ;} $new "USE [dict get $e use] ;" new }
                if {[dict exists $e direction]} { regsub {DIRECTION \S+ ;} $new "DIRECTION [dict get $e direction] ;" new }
                set text [string map [list $blk $new] $text]
            }
        }
    }
    return $text
}
proc read_dict {file} {
    set fh [open $file r]; set t [read $fh]; close $fh
    return [join [lmap l [split $t \n] { expr {[string match #* [string trim $l]] ? [continue] : $l} }] \n]
}

set fresh [lef::write $layout $dir]
puts [format "  LEF written in %.1f s" [expr {([clock milliseconds] - $t_start) / 1000.0}]]
set bbox [gds_bbox [file join $layout channel.gds] channel]
set d [lef::parse $fresh]
puts [format "  bbox read in %.1f s" [expr {([clock milliseconds] - $t_start) / 1000.0}]]

test lef-pins {every symbol pin is a LEF pin with the symbol's direction and the right use; size = layout bbox} -body {
    check_lef $d $bbox
} -result {}

test lef-twelve {the symbol has the 12 pins IN CAL IREF RF25 S0 S1 S2 AP AN DOUT VDD VSS, all in the LEF} -body {
    list [lmap p [lef::symbol_pins] {lindex $p 0}] [lsort [dict keys [dict get $d pins]]]
} -result {{IN CAL IREF RF25 S0 S1 S2 AP AN DOUT VDD VSS} {AN AP CAL DOUT IN IREF RF25 S0 S1 S2 VDD VSS}}

test lef-committed {views/channel.lef (committed) agrees with the fresh LEF: size, origin, pins, directions, uses, shapes} -body {
    set c [lef::parse [file join $root views channel.lef]]
    set bad [check_lef $c $bbox]
    foreach k {size origin pins} { if {[dict get $c $k] ne [dict get $d $k]} { lappend bad "$k differs: run tclsh views/lef.tcl and commit views/channel.lef" } }
    set bad
} -result {}

foreach f [lsort [glob -directory [file join $root tests cases] lef_fault_*.dict]] {
    set fault [read_dict $f]
    test [file rootname [file tail $f]] "planted fault [file tail $f] fails for its reason" -body {
        set fh [open $fresh r]; set text [read $fh]; close $fh
        set bad_lef [file join $dir [file rootname [file tail $f]].lef]
        set fh [open $bad_lef w]; puts -nonewline $fh [plant $text $fault]; close $fh
        set bad [check_lef [lef::parse $bad_lef] $bbox]
        list [expr {[llength $bad] > 0}] [expr {[lsearch -glob $bad "*[dict get $fault reason]*"] >= 0}]
    } -result {1 1}
}

puts [format "test_views_lef: LEF write, KLayout bbox and checks in %.1f s" [expr {([clock milliseconds] - $t_start) / 1000.0}]]
cleanupTests
