# layout/lib.tcl: shared Magic Tcl helpers of the Beam-Trim layout generators (namespace bt).
#
# Geometry is in Magic internal units (sky130A magscale 1 2: 1 unit = 5 nm; bt::u converts from um).
# Devices come only from the kit's generators (magic::gencell sky130::...); everything else is painted here:
# via stacks, rails, taps, guard rings, and a one-sided channel router:
#   - a "row" of nf=1 devices, tops aligned; gate stacks (mcon+via1) at each gate contact, source/drain
#     stacks at the bottom of their li strips; a tap strip (p+ or n+ in nwell, li, met1) above the row;
#   - a "channel": horizontal met3 tracks (one per net segment, left-edge packed), met2 verticals from
#     each pin down/up to its track, via2 at the joint. All pins on one side of a channel, so no vertical
#     constraint exists; pins closer than bt::MINPIN are refused.
#   - "connectors": met4 verticals at the right edge joining a net's tracks in several channels, and
#     carrying every cell pin down to the cell's bottom edge (pin rectangle + port).
# Layers used: li (device terminals), met1 (pads, rails, stubs), met2 (verticals), met3 (tracks), met4.

namespace eval bt {
    variable UM 200.0
    variable MINPIN 86     ;# minimum x distance of two verticals of different nets in a channel (0.43 um)
    variable TPITCH 140    ;# track pitch 0.7 um (met3 0.34 wide, 0.3 spacing + margin)
    variable CPITCH 140    ;# connector pitch 0.7 um (met4)
    variable devgeo        ;# device type key -> geometry dict
    array set devgeo {}
    variable scratch bt_scratch
    variable case_clashes {}
    variable dry 0         ;# 1: compute positions only, paint nothing
}

proc bt::u {um} { return [expr {int(round($um * 200.0))}] }
proc bt::um {v} { return [format %.3f [expr {$v / 200.0}]] }

# paint one rectangle (internal units); coordinates may come in any order
proc bt::rect {layer x1 y1 x2 y2} {
    if {$bt::dry} { return }
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values $x1 $y1 $x2 $y2
    paint $layer
}
# a rectangle centred on (x, y) of size w x h
proc bt::crect {layer x y w h} {
    set hw [expr {$w / 2}]; set hh [expr {$h / 2}]
    bt::rect $layer [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x - $hw + $w}] [expr {$y - $hh + $h}]
}
# via stacks (metal pads first, then cuts; Magic's sky130 contacts are stackable)
proc bt::mcon {x y} { bt::crect metal1 $x $y 52 66; bt::crect mcon $x $y 34 34 }
proc bt::via1 {x y} { bt::crect metal1 $x $y 52 66; bt::crect metal2 $x $y 52 66; bt::crect via1 $x $y 52 52 }
proc bt::stack12 {x y} { bt::crect metal1 $x $y 52 66; bt::crect metal2 $x $y 52 66; bt::crect mcon $x $y 34 34; bt::crect via1 $x $y 52 52 }
proc bt::via2 {x y} { bt::crect metal2 $x $y 56 74; bt::crect metal3 $x $y 76 68; bt::crect via2 $x $y 56 56 }
proc bt::via3 {x y} { bt::crect metal3 $x $y 76 68; bt::crect metal4 $x $y 68 68; bt::crect via3 $x $y 64 64 }

# read the paint of a .mag file: dict layer -> list of {x1 y1 x2 y2}; also "use" records
proc bt::readmag {file} {
    set fh [open $file]; set lines [split [read $fh] \n]; close $fh
    set d [dict create]; set layer ""; set uses {}
    foreach ln $lines {
        if {[regexp {^<< (\S+) >>} $ln -> layer]} { continue }
        if {[regexp {^use (\S+) (\S+)} $ln -> c id]} { lappend uses [list $c $id]; set layer ""; continue }
        if {[regexp {^transform (.*)} $ln -> t] && [llength $uses]} { lset uses end [list {*}[lindex $uses end] $t]; continue }
        if {[regexp {^box (.*)} $ln -> b] && [llength $uses]} { lset uses end [list {*}[lindex $uses end] $b]; continue }
        if {$layer ne "" && $layer ni {checkpaint labels properties end} && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $ln -> a b c e]} {
            dict lappend d $layer [list $a $b $c $e]
        }
    }
    return [list $d $uses]
}

# Generate (once) an nf=1 kit device and return its geometry:
#   cell, bbox {x1 y1 x2 y2}, S D G rects (li of the left/right diffusion contact, poly contact), type, w, l
proc bt::device {type w l outdir} {
    variable devgeo; variable scratch
    set key "$type/$w/$l"
    if {[info exists devgeo($key)]} { return $devgeo($key) }
    load $scratch
    box values 0 0 0 0
    set inst bt_dev[array size devgeo]
    magic::gencell sky130::sky130_fd_pr__${type}_01v8 $inst w $w l $l nf 1 m 1 \
        guard 0 topc 1 botc 0 full_metal 0 viasrc 0 viadrn 0 viagate 0
    select clear
    select cell $inst
    set new [cellname list self]
    select clear
    if {$new eq "" || $new eq $scratch} { error "gencell made no cell for $key" }
    load $new; save [file join $outdir $new.mag]; load $scratch
    lassign [bt::readmag [file join $outdir $new.mag]] d
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    dict for {ly rs} $d { foreach r $rs { lassign $r a b c e
        set x1 [expr {min($x1,$a)}]; set y1 [expr {min($y1,$b)}]; set x2 [expr {max($x2,$c)}]; set y2 [expr {max($y2,$e)}] } }
    set dc [expr {$type eq "nfet" ? "ndiffc" : "pdiffc"}]
    set cs [lsort -integer -index 0 [dict get $d $dc]]
    set g [dict get $d polycont]
    set devgeo($key) [dict create cell $new bbox [list $x1 $y1 $x2 $y2] S [lindex $cs 0] D [lindex $cs end] \
        G [lindex $g 0] type $type w $w l $l]
    return $devgeo($key)
}

# xschem netlist (top_is_subckt) -> list of device dicts: name model w l nf d g s b
proc bt::read_spice {file cell} {
    set fh [open $file]; set txt [read $fh]; close $fh
    regsub -all {\n\+} $txt " " txt
    set devs {}; set in 0; set pins {}
    foreach ln [split $txt \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)" $ln -> p]} { set in 1; set pins $p; continue }
        if {[regexp -nocase {^\.ends} $ln]} { set in 0; continue }
        if {!$in || ![regexp {^[Xx]} $ln]} { continue }
        set f [regexp -all -inline {\S+} $ln]
        set dv [dict create name [lindex $f 0] d [lindex $f 1] g [lindex $f 2] s [lindex $f 3] b [lindex $f 4] model [lindex $f 5]]
        foreach kv [lrange $f 6 end] {
            if {[regexp {^(W|L|nf)=(\S+)$} $kv -> k v]} { dict set dv [string tolower $k] $v }
        }
        lappend devs $dv
    }
    # SPICE (ngspice, netgen) is case-insensitive: nets spelled d0 and D0 are one net. Follow that
    # (pin spelling wins) and report each such collision.
    set canon [dict create]
    foreach p $pins { dict set canon [string tolower $p] $p }
    set clash [dict create]
    set out {}
    foreach dv $devs {
        foreach t {d g s b} {
            set n [dict get $dv $t]; set k [string tolower $n]
            if {![dict exists $canon $k]} { dict set canon $k $n }
            set c [dict get $canon $k]
            if {$c ne $n} { dict set clash "$n=$c" 1 }
            dict set dv $t $c
        }
        lappend out $dv
    }
    set bt::case_clashes [dict keys $clash]
    return [list $pins $out]
}

# ---------------------------------------------------------------------------------------------------
# .mag writer for cells that hold only instances (paint is added afterwards in Magic)
proc bt::write_uses {file uses} {
    # uses: list of {cell id tx ty} with device origin at (tx, ty), no rotation
    set fh [open $file w]
    puts $fh "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0"
    foreach u $uses {
        lassign $u c id tx ty bb
        puts $fh "use $c $id\ntimestamp 0\ntransform 1 0 $tx 0 1 $ty\nbox [join $bb]"
    }
    puts $fh "<< end >>"
    close $fh
}

# ---------------------------------------------------------------------------------------------------
# Channel router. pins: list of {x net y} (y = where the met2 vertical starts, at the pin's pad).
# conn: dict net -> connector x (the net's track is extended to it).
# bt::channel_plan assigns tracks (left-edge packing; x only); bt::channel_paint draws them at y0:
# side "above": pins above the channel, track k at y0 - 100 - k*pitch; "below": y0 + 100 + k*pitch.
proc bt::channel_plan {name pins conn} {
    variable MINPIN; variable TPITCH
    set sp [lsort -integer -index 0 $pins]
    for {set i 1} {$i < [llength $sp]} {incr i} {
        lassign [lindex $sp [expr {$i-1}]] xa na; lassign [lindex $sp $i] xb nb
        if {$na ne $nb && $xb - $xa < $MINPIN} { error "channel $name: pins $na@$xa and $nb@$xb closer than $MINPIN" }
    }
    set span [dict create]
    foreach p $pins {
        lassign $p x n
        if {[dict exists $span $n]} { lassign [dict get $span $n] a b; dict set span $n [list [expr {min($a,$x)}] [expr {max($b,$x)}]] } \
        else { dict set span $n [list $x $x] }
    }
    dict for {n cx} $conn {
        if {[dict exists $span $n]} { lassign [dict get $span $n] a b; dict set span $n [list [expr {min($a,$cx)}] [expr {max($b,$cx)}]] }
    }
    set order [lsort -integer -index 1 [lmap {n s} $span {list $n [lindex $s 0] [lindex $s 1]}]]
    set last {}; set track [dict create]
    foreach e $order {
        lassign $e n a b
        set k 0
        while {$k < [llength $last] && $a - [lindex $last $k] < $TPITCH} { incr k }
        if {$k == [llength $last]} { lappend last $b } else { lset last $k $b }
        dict set track $n $k
    }
    return [dict create name $name track $track span $span ntr [llength $last] pins $pins]
}
# height of a channel with n tracks
proc bt::channel_height {plan} { variable TPITCH; return [expr {[dict get $plan ntr] * $TPITCH + 60}] }
# paint; dy shifts the pins' start y (pins were computed at a provisional y). Returns net -> track y.
proc bt::channel_paint {plan side y0 dy} {
    variable TPITCH
    set sgn [expr {$side eq "above" ? -1 : 1}]
    set res [dict create]
    dict for {n k} [dict get $plan track] {
        set y [expr {$y0 + $sgn * (100 + $k * $TPITCH)}]
        lassign [dict get $plan span $n] a b
        bt::rect metal3 [expr {$a - 40}] [expr {$y - 34}] [expr {$b + 40}] [expr {$y + 34}]
        dict set res $n $y
    }
    foreach p [dict get $plan pins] {
        lassign $p x n yp
        set y [dict get $res $n]
        bt::rect metal2 [expr {$x - 14}] [expr {$yp + $dy}] [expr {$x + 14}] $y
        bt::via2 $x $y
    }
    return $res
}

# ---------------------------------------------------------------------------------------------------
# Row of nf=1 devices. items: list of dicts {kind dev name .. geo .. d g s} | {kind tap net ..} | {kind gap w ..}
# Returns pins for the channel above (gates, taps) and below (sources/drains), and extents.
# Segments: consecutive items of one well type; kind "gap" separates them. Tap strip above each segment.
proc bt::row {items x0 y0 mkuse} {
    # height: tallest device
    set hmax 0
    foreach it $items { if {[dict get $it kind] eq "dev"} {
        lassign [dict get $it geo bbox] a b c e; set hmax [expr {max($hmax, $e - $b)}] } }
    set ysd [expr {$y0 + 40}]
    set rowtop [expr {$y0 + 110 + $hmax}]
    set t0 [expr {$rowtop + 60}]
    set up {}; set down {}; set uses {}; set tapvias {}
    set x $x0
    set segs {}; set seg {}
    foreach it $items {
        switch [dict get $it kind] {
            gap { if {[llength $seg]} { lappend segs $seg; set seg {} }; incr x [dict get $it w] }
            tap {
                lappend seg [list tap $x [dict get $it net] [dict get $it well]]
                lappend up [list [expr {$x + 100}] [dict get $it net] [expr {$t0 + 42}] ]
                lappend tapvias [expr {$x + 100}]
                incr x 200
            }
            dev {
                set g [dict get $it geo]
                lassign [dict get $g bbox] a b c e
                set tx [expr {$x - $a}]; set ty [expr {$rowtop - $e}]
                lappend uses [list [dict get $g cell] [dict get $it name] $tx $ty [dict get $g bbox]]
                lappend seg [list dev $x [dict get $g type] [expr {$x + $c - $a}] $b $ty]
                # gate stack
                lassign [dict get $g G] p q r s
                set gx [expr {$tx + ($p + $r) / 2}]; set gy [expr {$ty + ($q + $s) / 2}]
                bt::stack12 $gx $gy
                lappend up [list $gx [dict get $it g] $gy]
                # source / drain: li down to the stack at the row bottom
                foreach t {S D} net [list [dict get $it s] [dict get $it d]] {
                    lassign [dict get $g $t] p q r s
                    set cx [expr {$tx + ($p + $r) / 2}]
                    bt::rect locali [expr {$tx + $p}] [expr {$ysd - 17}] [expr {$tx + $r}] [expr {$ty + $q}]
                    bt::stack12 $cx $ysd
                    lappend down [list $cx $net $ysd]
                }
                set x [expr {$x + $c - $a + 60}]
            }
        }
    }
    if {[llength $seg]} { lappend segs $seg }
    # tap strips and wells, one per segment
    foreach seg $segs {
        set sx1 [lindex $seg 0 1]; set last [lindex $seg end]
        set sx2 [expr {[lindex $last 0] eq "tap" ? [lindex $last 1] + 200 : [lindex $last 3]}]
        set well ""
        foreach e $seg { if {[lindex $e 0] eq "tap"} { set well [lindex $e 3] } }
        set dl [expr {$well eq "n" ? "nsd" : "psd"}]
        set cl [expr {$well eq "n" ? "nsc" : "psc"}]
        bt::rect $dl $sx1 $t0 $sx2 [expr {$t0 + 84}]
        bt::rect locali [expr {$sx1 + 24}] [expr {$t0 + 17}] [expr {$sx2 - 24}] [expr {$t0 + 67}]
        bt::rect metal1 [expr {$sx1 + 24}] [expr {$t0 + 12}] [expr {$sx2 - 24}] [expr {$t0 + 72}]
        bt::rect $cl [expr {$sx1 + 40}] [expr {$t0 + 25}] [expr {$sx2 - 40}] [expr {$t0 + 59}]
        bt::rect mcon [expr {$sx1 + 40}] [expr {$t0 + 25}] [expr {$sx2 - 40}] [expr {$t0 + 59}]
        if {$well eq "n"} {
            bt::rect nwell [expr {$sx1 - 80}] [expr {$y0 + 80}] [expr {$sx2 + 80}] [expr {$t0 + 84 + 80}]
        }
    }
    foreach tx $tapvias { bt::via1 $tx [expr {$t0 + 42}] }
    return [dict create up $up down $down uses $uses top [expr {$t0 + 84 + 100}] bottom $y0 xend $x]
}

# run a Magic script in a separate Magic process (GDS write, DRC, extraction); returns its output
proc bt::magic_run {script file} {
    set fh [open $file w]; puts $fh $script; puts $fh "quit -noprompt"; close $fh
    set rc [file join [bt::pdk] sky130A libs.tech magic sky130A.magicrc]
    catch {exec magic -dnull -noconsole -rcfile $rc $file 2>@1} out
    return $out
}
proc bt::pdk {} { return [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] }

# netlist a schematic with xschem (HOME in build/ to keep ~/.xschem out of parallel runs)
proc bt::xschem_netlist {root cell outdir} {
    file mkdir $outdir [file join $root build xschem_home]
    set old [expr {[info exists ::env(HOME)] ? $::env(HOME) : ""}]
    set ::env(HOME) [file join $root build xschem_home]
    set rc [file join [bt::pdk] sky130A libs.tech xschem xschemrc]
    set err [catch {exec xschem -n -s -q -x --rcfile $rc --tcl {set top_is_subckt 1} -o $outdir \
        [file join $root xschem $cell.sch] 2>@1} out]
    set ::env(HOME) $old
    set f [file join $outdir $cell.spice]
    if {![file exists $f]} { error "xschem netlist of $cell failed: $out" }
    return $f
}

# Layout build directory: build/layout unless BT_LAYOUT_DIR names another, so that independent
# generators (and planted-fault builds) can run side by side without sharing kit device cells.
proc bt::layout_dir {root} {
    return [expr {[info exists ::env(BT_LAYOUT_DIR)] ? [file normalize $::env(BT_LAYOUT_DIR)] : [file join $root build layout]}]
}
proc bt::verify_dir {root cell} {
    return [expr {[info exists ::env(BT_LAYOUT_DIR)] ? [file join [bt::layout_dir $root] verify $cell] : [file join $root build verify $cell]}]
}
