# plot.tcl -- small gnuplot (pngcairo) helpers for the hand-analysis figures.
#
#   plot::xy FILE -title T -xlabel X -ylabel Y ?-logx 1? ?-logy 1? ?-size {W H}? ?-key POS? ?-y2 ...?
#            -series {{title points ?style?} ...} ?-marks {{x y label} ...}?
#   points: flat list x1 y1 x2 y2 ...; style: a gnuplot "with" clause (default "lines lw 2").
# Data go to gnuplot inline (datablocks), so nothing but the PNG is left behind.

package require Tcl 8.6
package provide hand::plot 1.0

namespace eval ::plot {}

proc ::plot::quote {s} { return "\"[string map {\" \\\" \\ \\\\} $s]\"" }

proc ::plot::xy {file args} {
    set o [dict create -title "" -xlabel "" -ylabel "" -logx 0 -logy 0 -size {640 420} -key "top left" \
               -series {} -marks {} -xrange "" -yrange ""]
    foreach {k v} $args {
        if {![dict exists $o $k]} { return -code error "plot::xy: unknown option $k" }
        dict set o $k $v
    }
    lassign [dict get $o -size] w h
    set g {}
    lappend g "set terminal pngcairo size $w,$h font \"sans,9\" noenhanced"
    lappend g "set output [quote $file]"
    lappend g "set title [quote [dict get $o -title]]"
    lappend g "set xlabel [quote [dict get $o -xlabel]]"
    lappend g "set ylabel [quote [dict get $o -ylabel]]"
    lappend g "set grid" "set key [dict get $o -key] box opaque"
    if {[dict get $o -logx]} { lappend g "set logscale x" "set format x \"%.0e\"" }
    if {[dict get $o -logy]} { lappend g "set logscale y" }
    if {[dict get $o -xrange] ne ""} { lappend g "set xrange \[[join [dict get $o -xrange] :]\]" }
    if {[dict get $o -yrange] ne ""} { lappend g "set yrange \[[join [dict get $o -yrange] :]\]" }
    set i 0
    set plots {}
    foreach s [dict get $o -series] {
        lassign $s title pts style
        if {$style eq ""} { set style "lines lw 2" }
        lappend g "\$d$i << EOD"
        foreach {x y} $pts { lappend g "$x $y" }
        lappend g "EOD"
        lappend plots "\$d$i using 1:2 with $style title [quote $title]"
        incr i
    }
    foreach m [dict get $o -marks] {
        lassign $m x y label
        lappend g "\$d$i << EOD" "$x $y" "EOD"
        lappend plots "\$d$i using 1:2 with points pt 7 ps 1.6 lc rgb \"black\" title [quote $label]"
        incr i
    }
    lappend g "plot [join $plots {, }]"
    file mkdir [file dirname $file]
    set rc [catch {exec gnuplot << [join $g \n] 2>@1} msg]
    if {$rc || ![file exists $file]} { return -code error "gnuplot failed for [file tail $file]: $msg" }
    return $file
}
