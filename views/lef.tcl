# LEF of the channel (issue 9, hand-over views): Magic writes an abstract of the generated layout
# (build/layout_channel/channel.mag, `make layout`) with real pin shapes; the pin DIRECTION and USE come from
# the xschem symbol (xschem/channel.sym: dir=in/out/inout; VDD power, VSS ground), set on the layout's ports
# before `lef write -hide` (the interior is one obstruction per layer, so the file stays small).
#   tclsh views/lef.tcl [-layout DIR] [-out FILE] [-copy 0|1]
#       writes build/views/channel.lef, and (copy 1, the default) copies it to views/channel.lef (committed).
#   Prints "views: LEF ... pins, SIZE W BY H" and exits 0, or one line and exit 1.
# Library use: source with ::lef::main unset; call lef::write / lef::parse / lef::symbol_pins.
package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] .. sim kit.tcl]

namespace eval ::lef {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable sym [file join $root xschem channel.sym]
    variable layout [file join $root build layout_channel]
    variable outdir [file join $root build views]
}

proc ::lef::fail {msg} { return -code error -errorcode BEAMTRIM $msg }

proc ::lef::pdk_dir {} {
    ::kit::refuse_or_go
    return [::kit::dir]
}

# Pins of an xschem symbol: ordered list of {name dir use}; use = power (VDD), ground (VSS), else signal.
proc ::lef::symbol_pins {{sym ""}} {
    if {$sym eq ""} { set sym $lef::sym }
    set fh [open $sym r]; set text [read $fh]; close $fh
    set out {}
    foreach {- attrs} [regexp -all -inline -line {^B 5 \S+ \S+ \S+ \S+ \{([^\}]*)\}} $text] {
        if {![regexp {name=(\S+)} $attrs -> n] || ![regexp {dir=(\S+)} $attrs -> d]} continue
        switch -- [string toupper $n] { VDD { set use power } VSS { set use ground } default { set use signal } }
        lappend out [list $n $d $use]
    }
    return $out
}

# xschem dir -> LEF DIRECTION
proc ::lef::direction {dir} { dict get {in INPUT out OUTPUT inout INOUT} $dir }

# Parse a LEF: dict with size {w h}, origin {x y}, pins {name {direction D use U rects {...}}}
proc ::lef::parse {file} {
    set fh [open $file r]; set text [read $fh]; close $fh
    set d [dict create size {} origin {} pins {} macro ""]
    regexp -line {^\s*MACRO\s+(\S+)} $text -> m; if {[info exists m]} { dict set d macro $m }
    if {[regexp -line {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $text -> w h]} { dict set d size [list $w $h] }
    if {[regexp -line {^\s*ORIGIN\s+(\S+)\s+(\S+)\s*;} $text -> x y]} { dict set d origin [list $x $y] }
    # line by line (a regexp with a back-reference over the whole file is slow in Tcl)
    set pins [dict create]
    set cur ""; set layer ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$cur eq ""} {
            if {[regexp {^PIN\s+(\S+)} $line -> cur]} { dict set pins $cur [dict create direction "" use "" rects {}] }
            continue
        }
        if {$line eq "END $cur"} { set cur ""; continue }
        if {[regexp {^DIRECTION\s+(\S+)\s*;} $line -> v]} { dict set pins $cur direction $v }
        if {[regexp {^USE\s+(\S+)\s*;} $line -> v]} { dict set pins $cur use $v }
        if {[regexp {^LAYER\s+(\S+)\s*;} $line -> layer]} continue
        if {[regexp {^RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;} $line -> x1 y1 x2 y2]} {
            set r [dict get $pins $cur rects]; lappend r [list $layer $x1 $y1 $x2 $y2]; dict set pins $cur rects $r
        }
    }
    dict set d pins $pins
    return $d
}

# Write the LEF with Magic from DIR/channel.mag into outdir. Returns the LEF path.
proc ::lef::write {{layout ""} {outdir ""}} {
    variable root
    if {$layout eq ""} { set layout $lef::layout }
    if {$outdir eq ""} { set outdir $lef::outdir }
    if {![file exists [file join $layout channel.mag]]} {
        fail "no layout [file join $layout channel.mag]: run make layout"
    }
    if {[auto_execok magic] eq ""} { fail "magic is not on PATH" }
    file mkdir $outdir
    set lef [file join $outdir channel.lef]
    file delete -force $lef
    set script [file join $outdir lef_write.tcl]
    set fh [open $script w]
    puts $fh "path search \[concat [list $layout] \[path search\]\]"
    puts $fh "load channel"
    # findlabel and port need a box: the cell's
    puts $fh "select top cell"
    foreach p [symbol_pins] {
        lassign $p n dir use
        set cls [dict get {in input out output inout inout} $dir]
        puts $fh "if {\[catch {findlabel $n}\]} { puts \"LEFPIN_MISSING $n\" } else { port class $cls; port use $use }"
    }
    puts $fh "lef write [list $lef] -hide"
    puts $fh "quit -noprompt"
    close $fh
    set rc [file join [pdk_dir] libs.tech magic sky130A.magicrc]
    catch {exec sh -c "cd [list $outdir] && magic -dnull -noconsole -rcfile [list $rc] lef_write.tcl" 2>@1} log
    set fh [open [file join $outdir lef_write.log] w]; puts $fh $log; close $fh
    if {[regexp -line {LEFPIN_MISSING (\S+)} $log -> n]} { fail "layout has no pin label $n (xschem/channel.sym)" }
    if {![file exists $lef]} { fail "magic wrote no LEF (see [file join $outdir lef_write.log])" }
    return $lef
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::kit::refuse_or_go
    set o [dict create -layout "" -out "" -copy 1]
    foreach {k v} $::argv { if {![dict exists $o $k]} { puts stderr "lef.tcl: unknown option $k"; exit 2 }; dict set o $k $v }
    set t0 [clock milliseconds]
    if {[catch {
        set outdir [expr {[dict get $o -out] eq "" ? "" : [file dirname [file normalize [dict get $o -out]]]}]
        set lef [lef::write [dict get $o -layout] $outdir]
        if {[dict get $o -out] ne "" && [file normalize [dict get $o -out]] ne $lef} { file rename -force $lef [dict get $o -out]; set lef [dict get $o -out] }
        set d [lef::parse $lef]
        if {[dict get $o -copy]} { file copy -force $lef [file join $lef::root views channel.lef] }
    } msg]} {
        puts stderr "views: LEF: $msg"
        exit 1
    }
    puts [format "views: LEF %s (%d pins, SIZE %s BY %s um)%s, %.1f s" [file tail $lef] [dict size [dict get $d pins]] \
              {*}[dict get $d size] [expr {[dict get $o -copy] ? " -> views/channel.lef" : ""}] \
              [expr {([clock milliseconds] - $t0) / 1000.0}]]
}
