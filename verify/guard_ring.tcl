# verify/guard_ring.tcl CELL REGION
# Proves that the region REGION of build/layout/CELL.mag (REGION = the use id of a subcell, e.g. "array"
# in dac8) is enclosed by a complete guard ring: on each of the three layers of a substrate tap ring
# (p+ tap, li, met1) there is, on every side, a line parallel to that side, at least guard_ring::clear um (1.0)
# and at most guard_ring::reach um (10) outside the region's bounding box, covered without a break along the
# whole side and reaching the lines of the two adjacent sides (so the four lines close into one loop around the
# region). Magic (separate process) finds the region's box and writes the flattened cell; the geometry test is here.
# Prints "guard_ring CELL REGION closed" or "guard_ring CELL REGION FAIL: <layer> <side> missing|gap at ...
# (region box X1 Y1 X2 Y2 um)" and exits 0 / 1.
# The geometry test is guard_ring::check (paint dict, region box, clear, reach -> "" or the failure);
# tests/gates.tcl calls it on synthetic rectangles (source this file: the run below is skipped).
source [file join [file dirname [info script]] .. layout lib.tcl]
namespace eval guard_ring {
    # the ring's clearance from the region and its reach (um): the lines lie between clear and reach outside the box
    variable clear 1.0
    variable reach 10.0
    # layer groups (Magic's long names in .mag files; contacts carry both their layers)
    variable groups {
        tap   {psubdiff psubdiffcont}
        li    {locali psubdiffcont ndiffc pdiffc nsubdiffcont polycont viali}
        met1  {metal1 viali via1}
    }
}
# merged covering intervals on the line coord=c (dir h: horizontal line y=c, intervals in x)
proc guard_ring::intervals {rects dir c} {
    set iv {}
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        if {$dir eq "h"} { if {$y1 <= $c && $c <= $y2} { lappend iv [list $x1 $x2] } } \
        else { if {$x1 <= $c && $c <= $x2} { lappend iv [list $y1 $y2] } }
    }
    set iv [lsort -integer -index 0 $iv]
    set m {}
    foreach i $iv {
        if {[llength $m] && [lindex $i 0] <= [lindex $m end 1]} {
            lset m end 1 [expr {max([lindex $m end 1], [lindex $i 1])}]
        } else { lappend m $i }
    }
    return $m
}
# covered length of [a, b] by merged intervals m; first gap
proc guard_ring::cover {m a b} {
    set len 0; set gap ""; set pos $a
    foreach i $m {
        lassign $i p q
        if {$q <= $pos} continue
        if {$p > $pos && $gap eq ""} { set gap [list $pos [expr {min($p, $b)}]] }
        if {$p >= $b} break
        set len [expr {$len + min($q, $b) - max($p, $pos)}]
        set pos [expr {max($pos, $q)}]
        if {$pos >= $b} break
    }
    if {$pos < $b && $gap eq ""} { set gap [list $pos $b] }
    return [list $len $gap]
}
# The geometry test. paint: layer -> list of rects {x1 y1 x2 y2} (internal units, 200 a um, as bt::readmag gives);
# box {x1 y1 x2 y2}: the region (internal units); clear, reach in um. Returns "" (closed) or the failure.
proc guard_ring::check {paint box clear reach} {
    variable groups
    lassign $box bx1 by1 bx2 by2
    set clear [bt::u $clear]; set reach [bt::u $reach]
    foreach {g layers} $groups {
        set rects {}
        foreach l $layers { if {[dict exists $paint $l]} { lappend rects {*}[dict get $paint $l] } }
        # candidate lines per side: the centre lines of rectangles inside the side's window
        set best [dict create]
        foreach side {bottom top left right} {
            switch $side {
                bottom { set dir h; set lo [expr {$by1 - $reach}]; set hi [expr {$by1 - $clear}]; set a $bx1; set b $bx2 }
                top    { set dir h; set lo [expr {$by2 + $clear}]; set hi [expr {$by2 + $reach}]; set a $bx1; set b $bx2 }
                left   { set dir v; set lo [expr {$bx1 - $reach}]; set hi [expr {$bx1 - $clear}]; set a $by1; set b $by2 }
                right  { set dir v; set lo [expr {$bx2 + $clear}]; set hi [expr {$bx2 + $reach}]; set a $by1; set b $by2 }
            }
            set cands {}
            foreach r $rects {
                lassign $r x1 y1 x2 y2
                set c [expr {$dir eq "h" ? ($y1 + $y2) / 2 : ($x1 + $x2) / 2}]
                if {$c >= $lo && $c <= $hi} { lappend cands $c }
            }
            set bl -1; set bc ""; set bgap ""
            foreach c [lsort -integer -unique $cands] {
                lassign [cover [intervals $rects $dir $c] $a $b] len gap
                if {$len > $bl} { set bl $len; set bc $c; set bgap $gap }
            }
            if {$bc eq "" || $bl <= 0} { return "$g $side side missing" }
            if {$bgap ne ""} {
                set ax [expr {$dir eq "h" ? "x" : "y"}]
                return "$g $side side has a gap at $ax [bt::um [lindex $bgap 0]]..[bt::um [lindex $bgap 1]] um"
            }
            dict set best $side [list $dir $bc]
        }
        # closure: each side's line reaches the lines of its two neighbours
        foreach {side n1 n2} {bottom left right top left right left bottom top right bottom top} {
            lassign [dict get $best $side] dir c
            set p [lindex [dict get $best $n1] 1]; set q [lindex [dict get $best $n2] 1]
            lassign [cover [intervals $rects $dir $c] $p $q] len gap
            if {$gap ne ""} {
                set ax [expr {$dir eq "h" ? "x" : "y"}]
                return "$g $side side does not reach the $n1/$n2 sides: gap at $ax [bt::um [lindex $gap 0]]..[bt::um [lindex $gap 1]] um"
            }
        }
    }
    return ""
}
if {!([info exists argv0] && [file normalize $argv0] eq [file normalize [info script]])} return

set root [file normalize [file join [file dirname [info script]] ..]]
if {[llength $argv] != 2} { puts stderr "usage: tclsh verify/guard_ring.tcl CELL REGION"; exit 2 }
lassign $argv cell region
set lay [bt::layout_dir $root]
set dir [bt::verify_dir $root $cell]
file mkdir $dir
proc fail {msg} { global cell region; puts "guard_ring $cell $region FAIL: $msg"; exit 1 }
if {![file exists [file join $lay $cell.mag]]} { fail "no layout [file join $lay $cell.mag]" }

set flat gr_${cell}_flat
set s "cd $lay\nload $cell\nselect top cell\nexpand\nselect clear\nselect cell $region\n"
append s "puts \"REGIONBOX \[box values\] \[cellname list self\]\"\nselect clear\nload $cell\n"
append s "flatten -nolabels $flat\nload $flat\nsave [file join $dir $flat.mag]\n"
file delete [file join $dir $flat.mag]
set o [bt::magic_run $s [file join $dir guard_ring.tcl]]
if {![regexp {REGIONBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+) (\S+)} $o -> bx1 by1 bx2 by2 rcell] || $rcell eq $cell} {
    fail "no subcell use named $region in $cell"
}
if {![file exists [file join $dir $flat.mag]]} { fail "Magic wrote no flattened cell" }
lassign [bt::readmag [file join $dir $flat.mag]] paint

set why [guard_ring::check $paint [list $bx1 $by1 $bx2 $by2] $guard_ring::clear $guard_ring::reach]
# the region's box locates the finding in the layout
if {$why ne ""} { fail "$why (region box [lmap v [list $bx1 $by1 $bx2 $by2] {bt::um $v}] um)" }
puts "guard_ring $cell $region closed"
exit 0
