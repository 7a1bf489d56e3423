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

# the kit check of every layout and verify script (Magic and tclsh): any $PDK but sky130A under $PDK_ROOT is refused
source [file join [file dirname [file normalize [info script]]] .. sim kit.tcl]
::kit::refuse_or_go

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
    variable quiet {}      ;# nets kept off minimum-pitch neighbours (own spaced tracks and connectors); set by a generator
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
    # a track of one pin (its connector right at the pin) still needs the met3 minimum area (0.24 um2)
    dict for {n s} $span { lassign $s a b; if {$b - $a < 62} { dict set span $n [list $a [expr {$a + 62}]] } }
    set order [lsort -integer -index 1 [lmap {n s} $span {list $n [lindex $s 0] [lindex $s 1]}]]
    set last {}; set track [dict create]
    set qs [lmap e $order { expr {[lindex $e 0] in $bt::quiet ? [lindex $e 0] : [continue]} }]
    foreach e $order {
        lassign $e n a b
        if {$n in $qs} continue
        set k 0
        while {$k < [llength $last] && $a - [lindex $last $k] < $TPITCH} { incr k }
        if {$k == [llength $last]} { lappend last $b } else { lset last $k $b }
        dict set track $n $k
    }
    # quiet nets: the tracks nearest the pins, two empty tracks after each (neighbours 1.76 um away, not 0.36)
    set nq [llength $qs]
    if {$nq} {
        dict for {n k} $track { dict set track $n [expr {$k + 3 * $nq}] }
        set i 0
        foreach n $qs { dict set track $n [expr {3 * $i}]; incr i }
    }
    return [dict create name $name track $track span $span ntr [expr {[llength $last] + 3 * $nq}] pins $pins]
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

# Row of nf=1 devices (the DAC's rows): bt::brow without resistor items.
proc bt::row {items x0 y0 mkuse} { return [bt::brow $items $x0 $y0] }

# run a Magic script in a separate Magic process (GDS write, DRC, extraction); returns its output
proc bt::magic_run {script file} {
    set fh [open $file w]; puts $fh $script; puts $fh "quit -noprompt"; close $fh
    set rc [file join [bt::pdk] sky130A libs.tech magic sky130A.magicrc]
    catch {exec magic -dnull -noconsole -rcfile $rc $file 2>@1} out
    return $out
}
proc bt::pdk {} { return [file dirname [::kit::dir]] }

# netlist a schematic with xschem (HOME in build/ to keep ~/.xschem out of parallel runs)
proc bt::xschem_netlist {root cell outdir} {
    file mkdir $outdir [file join $root build xschem_home]
    set old [expr {[info exists ::env(HOME)] ? $::env(HOME) : ""}]
    set ::env(HOME) [file join $root build xschem_home]
    set rc [file join [bt::pdk] sky130A libs.tech xschem xschemrc]
    # the project's own symbols (hierarchical cells such as channel) as in sim/runner.tcl
    set tcl "append XSCHEM_LIBRARY_PATH :[file join $root xschem]; set top_is_subckt 1"
    set f [file join $outdir $cell.spice]
    file delete -force $f
    set err [catch {exec xschem -n -s -q -x --rcfile $rc --tcl $tcl -o $outdir \
        [file join $root xschem $cell.sch] 2>@1} out]
    set ::env(HOME) $old
    if {![file exists $f]} { error "xschem netlist of $cell failed: $out" }
    set fh [open $f]; set txt [read $fh]; close $fh
    if {[regexp -line {(?i)^\*.*(IS MISSING|symbol not found)} $txt bad]} { error "xschem netlist of $cell: $bad" }
    return $f
}

# Layout build directory: build/layout unless BT_LAYOUT_DIR names another, so that independent
# generators can run side by side without sharing kit device cells.
proc bt::layout_dir {root} {
    return [expr {[info exists ::env(BT_LAYOUT_DIR)] ? [file normalize $::env(BT_LAYOUT_DIR)] : [file join $root build layout]}]
}
proc bt::verify_dir {root cell} {
    return [expr {[info exists ::env(BT_LAYOUT_DIR)] ? [file join [bt::layout_dir $root] verify $cell] : [file join $root build verify $cell]}]
}

# ===================================================================================================
# Generic block generator (issue 6, channel blocks). Additions only; the procs above are unchanged.
#
# A block is a stack of rows (bottom first). Each row: items {kind dev|res|tap|gap ...}; channel D below
# it (sources/drains, bottom resistor terminals), channel U above it (gates, taps, top resistor
# terminals). Nets in several channels and every cell pin join on met4 connectors at the right edge;
# pins are met4 rectangles at the bottom edge. Options per row: sub NAME (its instances go into subcell
# <top>_NAME, use id NAME), ring 1 (closed p+ tap/li/met1 guard ring around the row and its two channels,
# tied to the row's first tap strip).

# SPICE netlist (xschem, top_is_subckt) -> {pins devices}; device: name model pins(list) params(dict)
proc bt::read_netlist {file cell} {
    set fh [open $file]; set txt [read $fh]; close $fh
    regsub -all {\n\+} $txt " " txt
    set devs {}; set in 0; set pins {}
    foreach ln [split $txt \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)" $ln -> p]} { set in 1; set pins [regexp -all -inline {\S+} $p]; continue }
        if {[regexp -nocase {^\.ends} $ln]} { set in 0; continue }
        if {!$in || ![regexp {^[Xx]} $ln]} { continue }
        set f [regexp -all -inline {\S+} $ln]
        set k 1; set nodes {}
        while {$k < [llength $f] && ![string match *=* [lindex $f $k+1]] && $k + 1 < [llength $f]} { lappend nodes [lindex $f $k]; incr k }
        set model [lindex $f $k]
        set par [dict create]
        foreach kv [lrange $f $k+1 end] { if {[regexp {^([A-Za-z]+)=(\S+)$} $kv -> a v]} { dict set par [string tolower $a] $v } }
        lappend devs [dict create name [lindex $f 0] model $model pins $nodes params $par]
    }
    return [list $pins $devs]
}

# devices -> finger items for bt::brow (nf>1 MOS drawn as nf parallel nf=1 devices; resistors as one item)
proc bt::fingers {devs outdir} {
    set out {}
    foreach d $devs {
        set m [dict get $d model]; set p [dict get $d params]; set nm [dict get $d name]
        if {[regexp {(n|p)fet_01v8$} $m -> t]} {
            set type ${t}fet
            lassign [dict get $d pins] dn gn sn bn
            set nf [expr {[dict exists $p nf] ? [dict get $p nf] : 1}]
            set w [format %.3g [expr {[dict get $p w] / double($nf)}]]
            set geo [bt::device $type $w [dict get $p l] $outdir]
            for {set k 0} {$k < $nf} {incr k} {
                lappend out [dict create kind dev name [expr {$nf > 1 ? "${nm}_f$k" : $nm}] dev $nm geo $geo \
                    type $type d $dn g $gn s $sn b $bn]
            }
        } elseif {[regexp {res_xhigh_po_(\d)p(\d+)$} $m -> a b]} {
            lassign [dict get $d pins] n1 n2 bn
            set geo [bt::resistor $m [dict get $p l] $outdir]
            lappend out [dict create kind res name $nm dev $nm geo $geo type res t $n1 bt $n2 b $bn]
        } else { error "bt::fingers: device $nm model $m not supported" }
    }
    return $out
}

# generate (once) an xhigh_po resistor; geometry: cell bbox T (top terminal met1) B (bottom terminal met1)
proc bt::resistor {model l outdir} {
    variable devgeo; variable scratch
    set key "$model/$l"
    if {[info exists devgeo($key)]} { return $devgeo($key) }
    regexp {_(\d)p(\d+)$} $model -> a b
    load $scratch
    box values 0 0 0 0
    set inst bt_res[array size devgeo]
    magic::gencell sky130::$model $inst w $a.$b l $l m 1 nx 1 guard 0
    select clear; select cell $inst; set new [cellname list self]; select clear
    if {$new eq "" || $new eq $scratch} { error "gencell made no cell for $key" }
    load $new; save [file join $outdir $new.mag]; load $scratch
    lassign [bt::readmag [file join $outdir $new.mag]] d
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach ly {xpolycontact xpolyres metal1} { foreach r [dict get $d $ly] { lassign $r p q s t
        set x1 [expr {min($x1,$p)}]; set y1 [expr {min($y1,$q)}]; set x2 [expr {max($x2,$s)}]; set y2 [expr {max($y2,$t)}] } }
    set c [lsort -integer -index 1 [dict get $d xpolycontact]]
    set devgeo($key) [dict create cell $new bbox [list $x1 $y1 $x2 $y2] B [lindex $c 0] T [lindex $c end] type res l $l]
    return $devgeo($key)
}

# Row of nf=1 devices. items: list of dicts {kind dev name .. geo .. d g s} | {kind tap net ..} | {kind gap w ..}
# | {kind res ..}; pins for the channel above (gates, taps, resistor tops) and below (sources/drains, resistor
# bottoms). Resistor items (kind res: top terminal up, bottom terminal down; a segment of
# resistors only gets no tap strip) and row option "ringx" (extend the first tap strip to x ringx).
# Returns dict up down uses top bottom xend segs.
proc bt::brow {items x0 y0} {
    set hmax 0
    foreach it $items { if {[dict get $it kind] in {dev res}} {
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
                lappend up [list [expr {$x + 100}] [dict get $it net] [expr {$t0 + 42}]]
                lappend tapvias [expr {$x + 100}]
                incr x 200
            }
            res {
                set g [dict get $it geo]
                lassign [dict get $g bbox] a b c e
                set tx [expr {$x - $a}]; set ty [expr {$rowtop - $e}]
                lappend uses [list [dict get $g cell] [dict get $it name] $tx $ty [dict get $g bbox] [dict get $it sub]]
                lappend seg [list res $x res [expr {$x + $c - $a}] $b $ty]
                foreach t {T B} net [list [dict get $it t] [dict get $it bt]] {
                    lassign [dict get $g $t] p q r s
                    set cx [expr {$tx + ($p + $r) / 2}]; set cy [expr {$ty + ($q + $s) / 2}]
                    bt::via1 $cx $cy
                    if {$t eq "T"} { lappend up [list $cx $net $cy] } else { lappend down [list $cx $net $cy] }
                }
                set x [expr {$x + $c - $a + [dict get $it pitch]}]
            }
            dev {
                set g [dict get $it geo]
                lassign [dict get $g bbox] a b c e
                set tx [expr {$x - $a}]; set ty [expr {$rowtop - $e}]
                lappend uses [list [dict get $g cell] [dict get $it name] $tx $ty [dict get $g bbox] [expr {[dict exists $it sub] ? [dict get $it sub] : ""}]]
                lappend seg [list dev $x [dict get $g type] [expr {$x + $c - $a}] $b $ty]
                lassign [dict get $g G] p q r s
                set gx [expr {$tx + ($p + $r) / 2}]; set gy [expr {$ty + ($q + $s) / 2}]
                bt::stack12 $gx $gy
                lappend up [list $gx [dict get $it g] $gy]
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
    set sx [list]
    foreach seg $segs {
        set sx1 [lindex $seg 0 1]; set last [lindex $seg end]
        set sx2 [expr {[lindex $last 0] eq "tap" ? [lindex $last 1] + 200 : [lindex $last 3]}]
        set well ""; set hastap 0
        foreach e $seg { if {[lindex $e 0] eq "tap"} { set well [lindex $e 3]; set hastap 1 } }
        if {!$hastap} continue
        lappend sx [list $sx1 $sx2 $well]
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
    return [dict create up $up down $down uses $uses top [expr {$t0 + 84 + 100}] bottom $y0 xend $x t0 $t0 segs $sx]
}

# closed p+ guard ring (tap, li, met1), outer box x1 y1 x2 y2, width rw
proc bt::pring {x1 y1 x2 y2 {rw 100}} {
    foreach side {bottom top left right} r [list [list $x1 $y1 $x2 [expr {$y1 + $rw}]] [list $x1 [expr {$y2 - $rw}] $x2 $y2] \
                    [list $x1 $y1 [expr {$x1 + $rw}] $y2] [list [expr {$x2 - $rw}] $y1 $x2 $y2]] {
        lassign $r a b c e
        bt::rect psd $a $b $c $e
        bt::rect locali [expr {$a + 17}] [expr {$b + 17}] [expr {$c - 17}] [expr {$e - 17}]
        bt::rect metal1 [expr {$a + 20}] [expr {$b + 20}] [expr {$c - 20}] [expr {$e - 20}]
        bt::rect psc [expr {$a + 33}] [expr {$b + 33}] [expr {$c - 33}] [expr {$e - 33}]
        bt::rect mcon [expr {$a + 33}] [expr {$b + 33}] [expr {$c - 33}] [expr {$e - 33}]
    }
}

# Split a list of segments into rows. segs: list of {well tapnet items}; each row at most maxw wide
# (internal units, estimated from the device boxes); a long segment is continued in the next row with a
# new tap. Returns list of item lists (each segment starts with its tap; segments separated by gaps).
proc bt::pack_rows {segs maxw {gapw 600}} {
    set rows {}; set row {}; set w 0
    foreach s $segs {
        lassign $s well net items
        set tap [dict create kind tap net $net well $well]
        set started 0
        foreach it $items {
            lassign [dict get $it geo bbox] a b c e
            set iw [expr {$c - $a + ([dict get $it kind] eq "res" ? [dict get $it pitch] : 60)}]
            if {!$started} {
                if {$w > 0 && $w + $gapw + 200 + $iw > $maxw} { lappend rows $row; set row {}; set w 0 }
                if {$w > 0} { lappend row [dict create kind gap w $gapw]; incr w $gapw }
                if {$well ne ""} { lappend row $tap; incr w 200 }
                set started 1
            } elseif {$w + $iw > $maxw} {
                lappend rows $row; set row {}; set w 0
                if {$well ne ""} { lappend row $tap; incr w 200 }
            }
            lappend row $it; incr w $iw
        }
    }
    if {[llength $row]} { lappend rows $row }
    return $rows
}

# Build a block cell. rows: list (bottom first) of dicts {items LIST [sub NAME] [ring 0|1]}.
# Writes OUT/TOP.mag (+ subcells), OUT/TOP.area, OUT/TOP.gds (second Magic process). Returns dict
# width height area (um) and the y/x extents.
proc bt::block_build {top cellpins rows out} {
    variable CPITCH
    set x0 1000
    set RG 100; set RGAP 240       ;# ring width; clearance channel -> ring
    # dry run: positions and channel plans
    set bt::dry 1
    set R {}
    foreach r $rows { lappend R [bt::brow [dict get $r items] $x0 0] }
    set bt::dry 0
    set chans {}
    set k 0
    foreach r $R { lappend chans D$k [dict get $r down] U$k [dict get $r up]; incr k }
    set netch [dict create]
    foreach {c ps} $chans { foreach p $ps { dict set netch [lindex $p 1] $c 1 } }
    set xmax 0
    foreach r $R { set xmax [expr {max($xmax, [dict get $r xend])}] }
    set xring2 [expr {$xmax + 300}]
    set xmax [expr {$xmax + 800}]
    lassign [bt::plan_connectors $top $netch $cellpins $xmax $chans] conn plan
    # vertical stack
    set y 300
    set dy {}; set ych {}; set rings {}
    set k 0
    foreach r $R rw $rows {
        set ring [expr {[dict exists $rw ring] ? [dict get $rw ring] : 0}]
        if {$ring ni {0 1}} { error "$top: row option ring is 0 or 1, not '$ring'" }
        if {$ring} { incr y [expr {$RG + $RGAP}] }
        set yb [expr {$y}]
        incr y [bt::channel_height [dict get $plan D$k]]
        set d $y
        lappend dy $d
        set yt [expr {[dict get $r top] + $d}]
        set yu [expr {$yt + [bt::channel_height [dict get $plan U$k]]}]
        dict set ych D$k [list above $d $d]
        dict set ych U$k [list below $yt $d]
        set y $yu
        if {$ring} {
            lappend rings [list $k [expr {$yb - $RGAP - $RG}] [expr {$y + $RGAP + $RG}]]
            incr y [expr {$RG + $RGAP}]
        }
        incr y 100
        incr k
    }
    set ytop $y
    # final positions (dry), then the cells' instance records
    set bt::dry 1
    set R {}
    foreach r $rows d $dy { lappend R [bt::brow [dict get $r items] $x0 $d] }
    set bt::dry 0
    set subs [dict create]; set topuses {}
    foreach r $R { foreach u [dict get $r uses] {
        lassign $u c id tx ty bb sub
        if {$sub ne ""} { dict lappend subs $sub $u } else { lappend topuses $u }
    } }
    set fh [open [file join $out $top.mag] w]
    puts $fh "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0"
    dict for {sub us} $subs {
        set bx1 1e9; set by1 1e9; set bx2 -1e9; set by2 -1e9
        foreach u $us { lassign $u c id tx ty bb; lassign $bb a b cc e
            set bx1 [expr {min($bx1, $tx + $a)}]; set by1 [expr {min($by1, $ty + $b)}]
            set bx2 [expr {max($bx2, $tx + $cc)}]; set by2 [expr {max($by2, $ty + $e)}] }
        set bx1 [expr {int($bx1)}]; set by1 [expr {int($by1)}]; set bx2 [expr {int($bx2)}]; set by2 [expr {int($by2)}]
        bt::write_uses [file join $out ${top}_$sub.mag] [lmap u $us { lassign $u c id tx ty bb
            list $c $id [expr {$tx - $bx1}] [expr {$ty - $by1}] $bb }]
        puts $fh "use ${top}_$sub $sub\ntimestamp 0\ntransform 1 0 $bx1 0 1 $by1\nbox 0 0 [expr {$bx2 - $bx1}] [expr {$by2 - $by1}]"
    }
    foreach u $topuses { lassign $u c id tx ty bb
        puts $fh "use $c $id\ntimestamp 0\ntransform 1 0 $tx 0 1 $ty\nbox [join $bb]" }
    puts $fh "<< end >>"; close $fh
    load $top
    catch {cellname delete $bt::scratch}
    snap internal
    set R {}
    foreach r $rows d $dy { lappend R [bt::brow [dict get $r items] $x0 $d] }
    set tr [dict create]
    dict for {c v} $ych {
        lassign $v side y0 d
        dict set tr $c [bt::channel_paint [dict get $plan $c] $side $y0 $d]
    }
    # guard rings, tied to the row's first tap strip
    foreach rg $rings {
        lassign $rg k y1 y2
        set xl [expr {$x0 - 300 - $RG}]
        bt::pring $xl $y1 $xring2 $y2 $RG
        set r [lindex $R $k]
        set s0 [lindex [dict get $r segs] 0]
        set t0 [dict get $r t0]
        bt::rect psd [expr {$xl + 20}] $t0 [lindex $s0 0] [expr {$t0 + 84}]
        bt::rect locali [expr {$xl + 20}] [expr {$t0 + 17}] [expr {[lindex $s0 0] + 30}] [expr {$t0 + 67}]
        bt::rect metal1 [expr {$xl + 20}] [expr {$t0 + 12}] [expr {[lindex $s0 0] + 30}] [expr {$t0 + 72}]
    }
    set ybase 0
    bt::connectors $conn $tr $cellpins $ybase
    lassign [bt::finish_top $top $out $conn $cellpins $ybase] w h a
    return [dict create width $w height $h area $a conn $conn]
}

# One met4 connector column from xmax rightwards for each net that spans channels or is a cell pin; the track
# plan of every channel (chans: channel -> pins, netch: net -> channels). Returns {conn plan}.
proc bt::plan_connectors {top netch cellpins xmax chans} {
    set conn [dict create]; set k 0
    # quiet nets first (shortest tracks), each followed by an empty column
    set names [lsort -dictionary [dict keys $netch]]
    set names [concat [lmap n $names { expr {$n in $bt::quiet ? $n : [continue]} }] [lmap n $names { expr {$n in $bt::quiet ? [continue] : $n} }]]
    foreach n $names {
        if {[dict size [dict get $netch $n]] > 1 || $n in $cellpins} {
            dict set conn $n [expr {$xmax + $k * $bt::CPITCH}]; incr k
            if {$n in $bt::quiet} { incr k }
        }
    }
    foreach n $cellpins { if {![dict exists $conn $n]} { error "$top: pin $n is not connected to any device" } }
    set plan [dict create]
    foreach {c ps} $chans {
        set cc [dict create]
        dict for {n x} $conn { if {[dict exists $netch $n $c]} { dict set cc $n $x } }
        dict set plan $c [bt::channel_plan $c $ps $cc]
    }
    return [list $conn $plan]
}

# met4 connector per net at x (conn: net -> x) through every channel track of the net (tr: channel -> net -> y);
# a cell pin's connector runs down to ybase, where its pin is drawn
proc bt::connectors {conn tr cellpins ybase} {
    dict for {n x} $conn {
        set ys {}
        dict for {c t} $tr { if {[dict exists $t $n]} { lappend ys [dict get $t $n] } }
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 34}]; set y2 [expr {[tcl::mathfunc::max {*}$ys] + 34}]
        if {$n in $cellpins} { set y1 $ybase }
        bt::rect metal4 [expr {$x - 34}] $y1 [expr {$x + 34}] $y2
        foreach y $ys { bt::via3 $x $y }
    }
}

# Pin rectangles (met4 at ybase, ports in cellpins order), save, area file, GDS in a second Magic process.
# Returns {width height area} in um.
proc bt::finish_top {top out conn cellpins ybase} {
    set pi 0
    foreach n $cellpins {
        set x [dict get $conn $n]
        box values [expr {$x - 34}] $ybase [expr {$x + 34}] [expr {$ybase + 136}]
        label $n c metal4
        port make [incr pi]
    }
    save $top
    select top cell
    expand
    lassign [box values] x1 y1 x2 y2
    set w [bt::um [expr {$x2 - $x1}]]; set h [bt::um [expr {$y2 - $y1}]]
    set a [format %.1f [expr {$w * $h}]]
    set fh [open [file join $out $top.area] w]; puts $fh "$w $h $a"; close $fh
    writeall force
    set o [bt::magic_run "cd $out\nload $top\ngds write $top.gds" [file join $out gds_$top.tcl]]
    if {![file exists [file join $out $top.gds]]} { error "GDS write failed: $o" }
    return [list $w $h $a]
}

# Common driver of the block generators: netlist the schematic, build fingers, hand them to a row
# planner (proc taking the finger list, returning rows), build. Prints "LAYOUT top: W x H um, area A um2, devices N".
proc bt::block_main {root cell planner} {
    set top $cell
    set out [bt::layout_dir $root]
    file mkdir $out
    cd $out
    file delete -force $bt::scratch.mag [file join $out $top.gds]
    snap internal
    set spice [bt::xschem_netlist $root $cell [file join $out sch]]
    lassign [bt::read_netlist $spice $cell] pins devs
    load $bt::scratch
    set fs [bt::fingers $devs $out]
    set rows [{*}$planner $fs]
    set r [bt::block_build $top $pins $rows $out]
    puts "LAYOUT $top: [dict get $r width] x [dict get $r height] um, area [dict get $r area] um2, devices [llength $devs], instances [llength $fs]"
    return $r
}

# finger items of a planner: set the row options every item needs (sub, pitch)
proc bt::items_prep {fs {sub ""}} {
    return [lmap f $fs { dict set f sub $sub; if {![dict exists $f pitch]} { dict set f pitch 400 }; set f }]
}

# Default row planner: segments by (device type, body net) in first-appearance order (NMOS: p tap of
# the body net; PMOS: n tap and own n-well per body net; resistors: a segment without tap); within
# a segment the fingers of each pair in `pairs` ({A B} device names) alternate A B A B (matching).
proc bt::plan_auto {fs maxw {pairs {}} {sub ""}} {
    set fs [bt::items_prep $fs $sub]
    foreach pr $pairs {
        lassign $pr a b
        set fa [lsearch -all -inline -index 0 [lmap f $fs {list [dict get $f dev] $f}] $a]
        set fb [lsearch -all -inline -index 0 [lmap f $fs {list [dict get $f dev] $f}] $b]
        set mix {}
        foreach x $fa y $fb { if {$x ne ""} { lappend mix [lindex $x 1] }; if {$y ne ""} { lappend mix [lindex $y 1] } }
        set out {}; set done 0
        foreach f $fs {
            if {[dict get $f dev] in $pr} { if {!$done} { lappend out {*}$mix; set done 1 } } else { lappend out $f }
        }
        set fs $out
    }
    set segs [dict create]
    foreach f $fs {
        switch [dict get $f type] {
            nfet { set key "p [dict get $f b]" }
            pfet { set key "n [dict get $f b]" }
            res  { set key "{} {}" }
        }
        dict lappend segs $key $f
    }
    set sl {}
    dict for {k items} $segs { lappend sl [list {*}$k $items] }
    set rows {}
    foreach r [bt::pack_rows $sl $maxw] { lappend rows [dict create items $r] }
    return $rows
}

# Sign-off rows of the physical checks (spec rows drc_errors, lvs_match) in the one results format, in the
# build/results of the design the check belongs to (a planted fault is checked in its own copy, so its figures
# land in the copy's build/results). One file per check and cell: build/results/<check>_<cell>.layout.tsv,
# replaced on each run.
proc bt::layout_result {root check cell rows} {
    if {[info commands ::runner::write_results] eq ""} { source [file join $root sim runner.tcl] }
    set out {}
    foreach r $rows { lassign $r q v u; lappend out [list $check layout - - - 0 0 $q $v $u] }
    ::runner::write_results [file join $root build results ${check}_$cell.layout.tsv] $out
}
