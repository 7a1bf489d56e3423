# layout/dac8.tcl: Magic Tcl generator of the 8-bit current-steering DAC cell dac8 (xschem/dac8.sch).
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/dac8.tcl
#
# Outputs (build/layout/, or bt::layout_dir): dac8.mag, dac8_array.mag, the kit device cells, dac8.gds (written
# by a second Magic process), dac8.area (width height area in um).
#
# The device list is read from the xschem netlist of xschem/dac8.sch, so the layout has exactly the
# schematic's devices: every array unit its own instance; nf>1 devices drawn as nf parallel nf=1 devices.
# Array: nfet W/nf=0.8 L=20 with gate IBIAS and source VSS (255 units, MREF[7:0], the 8 fingers of MBN)
# plus the schematic's dummies MDUM (all pins VSS): 8 x 34 inner grid, common centroid (point-symmetric
# pairs), one ring of dummy units around it, then a p+ guard ring (tap + li + met1, closed) around that.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout lib.tcl]

set top dac8
set out [bt::layout_dir $root]
file mkdir $out
cd $out
file delete -force $bt::scratch.mag
snap internal

# ---------------------------------------------------------------- devices from the schematic
set spice [bt::xschem_netlist $root dac8 [file join $out sch]]
lassign [bt::read_spice $spice dac8] cellpins devs
set cellpins [string map {"\n" " "} $cellpins]
if {[llength $bt::case_clashes]} {
    puts "WARNING: dac8.sch has nets that differ only in case, one net in SPICE (netgen, ngspice): $bt::case_clashes; drawn as one net"
}

load $bt::scratch
set unit [bt::device nfet 0.8 20 $out]
set units {}; set dummies {}; set periph {}
foreach d $devs {
    set type [expr {[string match *pfet* [dict get $d model]] ? "pfet" : "nfet"}]
    set nf [dict get $d nf]; set w [expr {[dict get $d w] / double($nf)}]
    set l [dict get $d l]
    set wf [format %.3g $w]
    for {set k 0} {$k < $nf} {incr k} {
        set f [dict create name [expr {$nf > 1 ? "[dict get $d name]_f$k" : [dict get $d name]}] \
            type $type w $wf l $l d [dict get $d d] g [dict get $d g] s [dict get $d s] b [dict get $d b]]
        if {$type eq "nfet" && $l == 20 && abs($w - 0.8) < 1e-6} {
            if {[dict get $d d] eq "VSS" && [dict get $d g] eq "VSS" && [dict get $d s] eq "VSS"} {
                lappend dummies $f
            } elseif {[dict get $d g] eq "IBIAS" && [dict get $d s] eq "VSS"} {
                lappend units $f
            } else { lappend periph $f }
        } else { lappend periph $f }
    }
}

# ---------------------------------------------------------------- array assignment (common centroid)
set NC 8
set NR [expr {([llength $units] + $NC - 1) / $NC}]
if {$NR % 2} { incr NR }
set CT [expr {$NC + 2}]; set RT [expr {$NR + 2}]
set need [expr {$CT * $RT - [llength $units]}]
if {[llength $dummies] != $need} {
    error "dac8.sch has [llength $dummies] dummies (MDUM, all pins VSS); the array needs $need"
}
# units by drain net
set bynet [dict create]
foreach f $units { dict lappend bynet [dict get $f d] $f }
# pairs of inner positions, point symmetric about the centre; raster order over one half
set pairs {}
for {set r 0} {$r < $NR / 2} {incr r} {
    for {set c 0} {$c < $NC} {incr c} {
        lappend pairs [list $c $r [expr {$NC - 1 - $c}] [expr {$NR - 1 - $r}]]
    }
}
# spread: alternate raster direction per row so neighbouring pairs differ
set npairs [llength $pairs]
# each net gets ceil(n/2) pairs; weighted round robin over the pairs in a bit-reversed order
set want [dict create]; set got [dict create]
dict for {n l} $bynet { dict set want $n [expr {([llength $l] + 1) / 2}]; dict set got $n 0 }
set tot 0; dict for {n k} $want { incr tot $k }
if {$tot > $npairs} { error "array: $tot pairs needed, $npairs available" }
proc bitrev {i bits} { set r 0; for {set b 0} {$b < $bits} {incr b} { set r [expr {($r << 1) | (($i >> $b) & 1)}] }; return $r }
set bits 0; while {(1 << $bits) < $npairs} { incr bits }
set porder {}
for {set i 0} {$i < (1 << $bits)} {incr i} { set j [bitrev $i $bits]; if {$j < $npairs} { lappend porder $j } }
set assign [dict create]   ;# "c,r" -> unit dict | dummy
set nets [lsort -dictionary [dict keys $want]]
set step 0
foreach pi $porder {
    incr step
    set best ""; set bv -1e9
    foreach n $nets {
        set w [dict get $want $n]; set g [dict get $got $n]
        if {$g >= $w} continue
        set v [expr {double($w) * $step / $tot - $g}]
        if {$v > $bv} { set bv $v; set best $n }
    }
    lassign [lindex $pairs $pi] c1 r1 c2 r2
    if {$best eq ""} { dict set assign $c1,$r1 {}; dict set assign $c2,$r2 {}; continue }
    dict incr got $best
    set l [dict get $bynet $best]
    dict set assign $c1,$r1 [lindex $l 0]
    dict set assign $c2,$r2 [expr {[llength $l] > 1 ? [lindex $l 1] : {}}]
    dict set bynet $best [lrange $l 2 end]
}

# ---------------------------------------------------------------- array geometry (relative to ay)
lassign [dict get $unit bbox] ux1 uy1 ux2 uy2
set UW [expr {$ux2 - $ux1}]
set XP [expr {$UW + 84}]
set YP 430
set ax 1000
set xcol [expr {$ax - 150}]          ;# IBIAS gate collector (met2)
set ringin_l [expr {$ax - 400}]; set ringin_r [expr {$ax + $CT * $XP - 84 + 200}]
set RW 100                            ;# guard ring width (0.5 um)

# positions: unit (i, j), i = 0..CT-1, j = 0..RT-1; inner position (i-1, j-1)
proc unit_at {i j} {
    global NC NR assign
    if {$i == 0 || $j == 0 || $i == $NC + 1 || $j == $NR + 1} { return {} }
    return [dict get $assign [expr {$i - 1}],[expr {$j - 1}]]
}
# column nets and track x
set coltr [dict create]
for {set i 0} {$i < $CT} {incr i} {
    set ns {}
    for {set j 0} {$j < $RT} {incr j} { set f [unit_at $i $j]; if {$f ne ""} { lappend ns [dict get $f d] } }
    set ns [lsort -unique -dictionary $ns]
    set cx [expr {$ax - $ux1 + $i * $XP}]
    set k 0
    foreach n $ns { dict set coltr $i $n [expr {$cx - 1900 + $k * 140}]; incr k }
    if {$k * 140 > 3700} { error "column $i: too many nets ($k)" }
}
# draw the array at base ay (paint in the edit cell; instances collected). Returns channel pins.
proc draw_array {ay} {
    global CT RT NC NR XP YP ax ux1 uy1 ux2 uy2 xcol ringin_l ringin_r RW unit coltr
    set uses {}; set pins {}; set topy [dict create]
    set dumn 0
    for {set j 0} {$j < $RT} {incr j} {
        set yr [expr {$ay + $j * $YP}]
        set ty [expr {$yr + 261}]
        # tap strip of the row (p+ tap, li, met1), merged into the guard ring sides
        set xa [expr {$ringin_l - 50}]; set xb [expr {$ringin_r + 50}]
        bt::rect psd $xa $yr $xb [expr {$yr + 84}]
        bt::rect locali $xa [expr {$yr + 17}] $xb [expr {$yr + 67}]
        bt::rect metal1 $xa [expr {$yr + 12}] $xb [expr {$yr + 72}]
        bt::rect psc [expr {$ringin_l + 40}] [expr {$yr + 25}] [expr {$ringin_r - 40}] [expr {$yr + 59}]
        bt::rect mcon [expr {$ringin_l + 40}] [expr {$yr + 25}] [expr {$ringin_r - 40}] [expr {$yr + 59}]
        set inner [expr {$j > 0 && $j < $RT - 1}]
        if {$inner} {
            # gate rail IBIAS
            set xe [expr {$ax - $ux1 + ($CT - 2) * $XP + $ux2}]
            bt::rect metal1 [expr {$xcol - 40}] [expr {$ty + 74}] $xe [expr {$ty + 134}]
            bt::via1 $xcol [expr {$ty + 104}]
        }
        for {set i 0} {$i < $CT} {incr i} {
            set tx [expr {$ax - $ux1 + $i * $XP}]
            set f [unit_at $i $j]
            set g $unit
            if {$f eq ""} {
                set id "dummy$dumn"; incr dumn
                lappend uses [list [dict get $g cell] $id $tx $ty [dict get $g bbox]]
                # dummy: gate, source, drain tied by li (VSS through the source strip and the tap strip)
                lassign [dict get $g S] p q r s
                bt::rect locali [expr {$tx + $p}] [expr {$ty + $s}] [expr {$tx + $r + 56}] [expr {$ty + 121}]
                lassign [dict get $g D] p q r s
                bt::rect locali [expr {$tx + $p - 56}] [expr {$ty + $s}] [expr {$tx + $r}] [expr {$ty + 121}]
            } else {
                set nm [dict get $f name]
                lappend uses [list [dict get $g cell] [string map {[ _ ] _} $nm] $tx $ty [dict get $g bbox]]
                lassign [dict get $g G] p q r s
                bt::crect mcon $tx [expr {$ty + ($q + $s) / 2}] 34 34
                # drain: mcon on the drain strip, met1 stub to the column track, via1
                set net [dict get $f d]
                lassign [dict get $g D] p q r s
                set dx [expr {$tx + ($p + $r) / 2}]; set dy [expr {$ty - 31}]
                set trx [dict get $coltr $i $net]
                bt::rect metal1 [expr {$trx - 26}] [expr {$dy - 33}] [expr {$dx + 26}] [expr {$dy + 33}]
                bt::crect mcon $dx $dy 34 34
                bt::via1 $trx $dy
                if {![dict exists $topy $i,$net] || [dict get $topy $i,$net] < $dy} { dict set topy $i,$net $dy }
            }
            # source strip down to the tap strip
            lassign [dict get $g S] p q r s
            bt::rect locali [expr {$tx + $p}] [expr {$yr + 17}] [expr {$tx + $r}] [expr {$ty + $q}]
        }
    }
    # column verticals start at their topmost unit
    dict for {k y} $topy {
        lassign [split $k ,] i net
        lappend pins [list [dict get $coltr $i $net] $net $y]
    }
    set ylast [expr {$ay + ($RT - 2) * $YP + 261 + 104}]
    lappend pins [list $xcol IBIAS $ylast]
    # guard ring
    set ybot [expr {$ay - 160 - $RW}]
    set ytop [expr {$ay + ($RT - 1) * $YP + 261 + 137 + 300}]
    set x1 [expr {$ringin_l - $RW}]; set x2 [expr {$ringin_r + $RW}]
    set y1 $ybot; set y2 [expr {$ytop + $RW}]
    bt::pring $x1 $y1 $x2 $y2 $RW
    # VSS drop from the ring's bottom side
    set xd [expr {$ringin_l + 100}]
    bt::via1 $xd [expr {$ybot + 50}]
    lappend pins [list $xd VSS [expr {$ybot + 50}]]
    return [dict create uses $uses pins $pins bottom $ybot top $y2 left $x1 right $x2 \
        bbox [list [expr {$ax}] [expr {$ay + 124}] [expr {$ax + $CT * $XP - 84}] [expr {$ay + ($RT - 1) * $YP + 261 + 137}]]]
}

# ---------------------------------------------------------------- periphery rows
set g_of [dict create]
proc geo {f} { global out; return [bt::device [dict get $f type] [dict get $f w] [dict get $f l] $out] }
proc item {f} { return [dict create kind dev name [string map {[ _ ] _} [dict get $f name]] geo [geo $f] \
    d [dict get $f d] g [dict get $f g] s [dict get $f s]] }
set row1 {}; set row2 {}
set r1n {}; set r1p {}; set r2n {}; set r2p {}
foreach f $periph {
    set nm [dict get $f name]
    if {[regexp {^X(G|I)} $nm]} {
        if {[dict get $f type] eq "nfet"} { lappend r2n [item $f] } else { lappend r2p [item $f] }
    } else {
        if {[dict get $f type] eq "nfet"} { lappend r1n [item $f] } else { lappend r1p [item $f] }
    }
}
# row 1: order the analog devices by segment (cascode fingers, then its two switches)
proc segkey {it} {
    set n [dict get $it name]
    if {[regexp {^XM(C|O|D)(S|L)(\d+)} $n -> a b k]} { return [format "%s%02d%s" $b $k [string map {C 0 O 1 D 2} $a]] }
    return "A$n"
}
set r1n [lsort -command {apply {{a b} { string compare [segkey $a] [segkey $b] }}} $r1n]
set tapn [dict create kind tap net VSS well p]
set tapp [dict create kind tap net VDD well n]
set gap [dict create kind gap w 600]
set row1 [list $tapn {*}$r1n $gap $tapp {*}$r1p]
set row2 [list $tapn {*}$r2n $gap $tapp {*}$r2p]

# ---------------------------------------------------------------- dry run: x positions, channel plans
set bt::dry 1
set A0 [draw_array 0]
set R1 [bt::row $row1 1000 0 0]
set R2 [bt::row $row2 1000 0 0]
set bt::dry 0
set chans [list A [dict get $A0 pins] T1 [dict get $R1 up] B1 [dict get $R1 down] T2 [dict get $R2 up] B2 [dict get $R2 down]]
set netch [dict create]
foreach {c ps} $chans { foreach p $ps { dict set netch [lindex $p 1] $c 1 } }
set xmax [expr {max([dict get $A0 right], [dict get $R1 xend], [dict get $R2 xend]) + 400}]
lassign [bt::plan_connectors $top $netch $cellpins $xmax $chans] conn plan

# ---------------------------------------------------------------- vertical stack, bottom up
set ybase 0
set yB2 [expr {$ybase + 300 + [bt::channel_height [dict get $plan B2]]}]   ;# top of B2 = row 2 base
set dyR2 $yB2
set yT2 [expr {[dict get $R2 top] + $dyR2}]
set yB1 [expr {$yT2 + [bt::channel_height [dict get $plan T2]] + 100 + [bt::channel_height [dict get $plan B1]]}]
set dyR1 $yB1
set yT1 [expr {[dict get $R1 top] + $dyR1}]
set yA [expr {$yT1 + [bt::channel_height [dict get $plan T1]] + 100 + [bt::channel_height [dict get $plan A]]}]
# array: ring bottom outer edge 100 above the channel's top
set ay [expr {$yA + 100 + 160 + 100}]

# ---------------------------------------------------------------- build the cells
# 1) final positions (dry) -> instance lists; 2) write the cells' instance records; 3) load, paint, save
set bt::dry 1
set A [draw_array $ay]
set R1 [bt::row $row1 1000 $dyR1 1]
set R2 [bt::row $row2 1000 $dyR2 1]
set bt::dry 0
lassign [dict get $A bbox] bx1 by1 bx2 by2
set au {}
foreach u [dict get $A uses] { lassign $u c id tx ty bb; lappend au [list $c $id [expr {$tx - $bx1}] [expr {$ty - $by1}] $bb] }
bt::write_uses [file join $out ${top}_array.mag] $au
set fh [open [file join $out $top.mag] w]
puts $fh "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0"
puts $fh "use ${top}_array array\ntimestamp 0\ntransform 1 0 $bx1 0 1 $by1\nbox 0 0 [expr {$bx2 - $bx1}] [expr {$by2 - $by1}]"
foreach u [concat [dict get $R1 uses] [dict get $R2 uses]] {
    lassign $u c id tx ty bb
    puts $fh "use $c $id\ntimestamp 0\ntransform 1 0 $tx 0 1 $ty\nbox [join $bb]"
}
puts $fh "<< end >>"; close $fh
load $top
cellname delete $bt::scratch
snap internal
draw_array $ay
bt::row $row1 1000 $dyR1 1
bt::row $row2 1000 $dyR2 1
set tr [dict create]
dict set tr A [bt::channel_paint [dict get $plan A] above $yA $ay]
dict set tr T1 [bt::channel_paint [dict get $plan T1] below $yT1 $dyR1]
dict set tr B1 [bt::channel_paint [dict get $plan B1] above $yB1 $dyR1]
dict set tr T2 [bt::channel_paint [dict get $plan T2] below $yT2 $dyR2]
dict set tr B2 [bt::channel_paint [dict get $plan B2] above $yB2 $dyR2]
# connectors (met4) and pins
bt::connectors $conn $tr $cellpins $ybase
if {[catch {bt::finish_top $top $out $conn $cellpins $ybase} wha]} { puts $wha; exit 1 }
lassign $wha w h a
puts "LAYOUT $top: $w x $h um, area $a um2, units [llength $units], dummies [llength $dummies], periphery devices [llength $periph]"
puts "LAYOUT $top: done"
quit -noprompt
