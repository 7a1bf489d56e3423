#!/usr/bin/env tclsh
# Plots of the channel benches (gnuplot pngcairo, build/plots/), run at the end of make sim / make full:
#   channel_pulse_shapes.png  v(ap)-v(an) for 2 fC at the 8 filter codes, typical corner (peaking_codes waveforms)
#   channel_time_walk.png     discriminator delay against charge, per corner (time_walk results)
#   channel_linearity.png     preamp and booster peaks against charge, per corner (linearity results)
# A plot whose data are missing is an error: the flow said it would draw it.
source [file join [file dirname [info script]] runner.tcl]
source [file join $runner::root analysis plot.tcl]
set out [file join $runner::build plots]

proc results {bench} { runner::read_tsv [file join $::runner::build results $bench.schematic.tsv] }

# code -> nominal peaking time, for the legend
set nominal [dict create]
foreach r [runner::read_tsv [file join $runner::root spec peaking_codes.tsv]] { dict set nominal [dict get $r code] [dict get $r peaking_ns] }

set dir [file join $runner::build sim peaking_codes schematic_tt_27_1.80_s1]
set series {}
foreach c {0 1 2 3 4 5 6 7} {
    set f [file join $dir pulse_code$c]
    if {![file exists $f]} { runner::fail "plot_channel: no waveform $f (run the peaking_codes bench at tt)" }
    set fh [open $f]; set pts {}
    foreach line [split [read $fh] \n] {
        if {[llength $line] == 2} { lassign $line t v; if {$t >= 15e-9} { lappend pts [format %.3f [expr {($t - 20e-9) * 1e9}]] $v } }
    }
    close $fh
    lappend series [list "code $c ([dict get $nominal $c] ns)" $pts]
}
puts [plot::xy [file join $out channel_pulse_shapes.png] -title "2 fC, tt 27 C 1.80 V: v(ap)-v(an) per filter code" \
    -xlabel "time after injection (ns)" -ylabel "mV" -series $series -key "top right"]

proc by_corner {rows prefix xkey} {
    set s [dict create]
    foreach r $rows {
        if {[regexp "^${prefix}:q(\[0-9.\]+)\$" [dict get $r quantity] -> q]} {
            dict lappend s "[dict get $r corner] [dict get $r temp] C [dict get $r vdd] V" $q [dict get $r value]
        }
    }
    if {![dict size $s]} { runner::fail "plot_channel: no $prefix rows" }
    set series {}
    dict for {k pts} $s { lappend series [list $k [lsort -real -stride 2 -index 0 $pts] "linespoints lw 2 pt 7"] }
    return $series
}
puts [plot::xy [file join $out channel_time_walk.png] -title "Time walk, 1 fC threshold, Rf 50 k, code 2" \
    -xlabel "charge (fC)" -ylabel "delay of DOUT (ns)" -logx 1 -series [by_corner [results time_walk] walk_delay q] -key "top right"]

set lin [results linearity]
set series [concat [lmap s [by_corner $lin lin_booster q] {lset s 0 "booster [lindex $s 0]"}] \
                   [lmap s [by_corner $lin lin_preamp q] {lset s 0 "preamp [lindex $s 0]"}]]
puts [plot::xy [file join $out channel_linearity.png] -title "Peak against charge (nominal charge of the step)" \
    -xlabel "charge (fC)" -ylabel "peak (mV)" -series $series -key "bottom right"]
