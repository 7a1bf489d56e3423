# layout/channel.tcl: Magic Tcl generator of the channel top cell (xschem/channel.sch).
#
#   BT_LAYOUT_DIR=build/layout_channel magic -dnull -noconsole \
#       -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/channel.tcl
#
# Builds the five blocks (layout/{bias,preamp,booster,filter,discriminator}.tcl, each in its own Magic
# process, into the same bt::layout_dir), places them side by side (use ids = the schematic's instance
# names; discriminator and filter mirrored), draws the injection capacitor XCINJ with the kit's
# cap_mim_m3_1 generator (W=L=5.1), and joins the block pins (met4 rectangles at each block's bottom edge;
# via3+via2 down to met2) on met3 tracks of one channel under the blocks (bt::channel_plan/channel_paint).
# Cell pins: a met4 connector from the net's leftmost block/capacitor pin down to the bottom edge, labelled
# and made a port. Outputs: channel.mag, .gds, .area.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout lib.tcl]
set out [bt::layout_dir $root]
file mkdir $out
# the block generators run after the cd below: give them the absolute folder
set ::env(BT_LAYOUT_DIR) $out
cd $out
set top channel
file delete -force $bt::scratch.mag [file join $out $top.gds]
snap internal

# 1. blocks, each by its own generator
set rc [file join [bt::pdk] sky130A libs.tech magic sky130A.magicrc]
set blocks {xbias bias xpre preamp xbst booster xflt filter xdisc discriminator}
foreach {id b} $blocks {
    catch {exec magic -dnull -noconsole -rcfile $rc [file join $root layout $b.tcl] 2>@1} o
    if {![regexp "LAYOUT $b: \[^\n\]*" $o l]} { error "block $b failed: [lindex [split [string trim $o] \n] end]" }
    puts $l
}

# 2. schematic: instance connections
set spice [bt::xschem_netlist $root $top [file join $out sch]]
lassign [bt::read_netlist $spice $top] cellpins devs
set inst [dict create]
foreach d $devs { dict set inst [string tolower [dict get $d name]] $d }
proc subpins {b} {
    global spice
    lassign [bt::read_netlist $spice $b] p; return $p
}

# 3. block boxes and pin positions
set geo [dict create]
foreach {id b} $blocks {
    load $b
    select top cell
    set bb [box values]
    set pins [dict create]
    set fh [open [file join $out $b.mag]]; set txt [read $fh]; close $fh
    foreach {- x1 y1 x2 y2 n} [regexp -all -inline -line {^rlabel metal4 (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $txt] {
        dict set pins $n [list [expr {($x1 + $x2) / 2}] $y1]
    }
    dict set geo $id [dict create bbox $bb pins $pins cell $b]
}
# injection capacitor
load $bt::scratch
box values 0 0 0 0
set cp [dict get [dict get $inst xcinj] params]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 bt_cap w [dict get $cp w] l [dict get $cp l] m 1 nx 1 ny 1
select clear; select cell bt_cap; set capcell [cellname list self]; select clear
load $capcell; save [file join $out $capcell.mag]
lassign [bt::readmag [file join $out $capcell.mag]] cpaint
# terminals: c0 (top plate, met4 over the mim contact), c1 (bottom plate, met4 strip beside it)
set m4 [lsort -integer -decreasing -index 2 [dict get $cpaint metal4]]
set cc [lindex [dict get $cpaint mimcapcontact] 0]
set mets [dict get $cpaint metal3]
set cx1 1e9; set cy1 1e9; set cx2 -1e9; set cy2 -1e9
foreach r [concat $mets [dict get $cpaint metal4]] { lassign $r a b c e
    set cx1 [expr {min($cx1,$a)}]; set cy1 [expr {min($cy1,$b)}]; set cx2 [expr {max($cx2,$c)}]; set cy2 [expr {max($cy2,$e)}] }
set strip {}
foreach r [dict get $cpaint via3] { set strip $r }
load $bt::scratch

# 4. placement: capacitor, then the blocks left to right, bottoms on one line
set gapx [bt::u 6]
set x [bt::u 5]
set yb 0   ;# provisional; block bottoms at yb
# The booster, discriminator and filter meet at AP/AN: block pins sit at a block's right edge, so the
# discriminator and the filter are mirrored (pins at their left edge), the discriminator's next to the
# booster's and the filter's one discriminator width away.
set order {xbias xpre xbst xdisc xflt}
set mirror {xdisc xflt}
set place [dict create]
set capx [expr {$x - $cx1}]
incr x [expr {$cx2 - $cx1 + $gapx}]
foreach id $order {
    lassign [dict get $geo $id bbox] a b2 c e
    dict set place $id [expr {$id in $mirror ? $x + $c : $x - $a}]
    incr x [expr {$c - $a + $gapx}]
}
proc xabs {id px} {
    global place mirror
    return [expr {$id in $mirror ? [dict get $place $id] - $px : [dict get $place $id] + $px}]
}
set xend $x
# channel pins: every block pin at its via stack, the capacitor's two terminals
set cpins {}
foreach {id b} $blocks {
    set d [dict get $inst $id]
    set nodes [dict get $d pins]
    set sp [subpins $b]
    foreach p $sp n $nodes {
        if {![dict exists $geo $id pins $p]} { error "block $b has no pin $p" }
        lassign [dict get $geo $id pins $p] px py
        lappend cpins [list [xabs $id $px] $n 68]
    }
}
lassign [dict get [dict get $inst xcinj] pins] capc0 capc1
lassign $cc a b c e
set t0x [expr {$capx + ($a + $c) / 2}]
lassign $strip a b c e
set t1x [expr {$capx + ($a + $c) / 2}]
lappend cpins [list $t0x $capc0 68] [list $t1x $capc1 68]
# Every cell pin sits at its net's leftmost block or capacitor pin (a met4 connector down to the bottom edge),
# not at the right edge: no track runs beyond the blocks it joins. With the pins at the right edge, CAL's
# full-width track beside AP/AN took 0.29 fC of each 1 fC step that the benches count as injected charge
# (doc/layout_blocks.md), and DOUT ran beside AP. IN (the input capacitance), pout/vref (the booster inputs)
# and AP/AN get their own spaced tracks.
set bt::quiet {IN pout vref AP AN}
set conn [dict create]
foreach n $cellpins {
    dict set conn $n [tcl::mathfunc::min {*}[lmap p $cpins { expr {[lindex $p 1] eq $n ? [lindex $p 0] : [continue]} }]]
}
set plan [bt::channel_plan top $cpins $conn]
set ych [expr {300 + [bt::channel_height $plan]}]
set yb [expr {$ych + 200}]
set capy [expr {$yb + 400 - $cy1}]

# 5. cell: uses, then paint
set fh [open [file join $out $top.mag] w]
puts $fh "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0"
foreach {id b} $blocks {
    lassign [dict get $geo $id bbox] a b2 c e
    puts $fh "use $b $id\ntimestamp 0\ntransform [expr {$id in $mirror ? -1 : 1}] 0 [dict get $place $id] 0 1 $yb\nbox $a $b2 $c $e"
}
puts $fh "use $capcell XCINJ\ntimestamp 0\ntransform 1 0 $capx 0 1 $capy\nbox $cx1 $cy1 $cx2 $cy2"
puts $fh "<< end >>"; close $fh
load $top
catch {cellname delete $bt::scratch}
snap internal
# via stacks at the block pins
foreach p $cpins {
    lassign $p px n py
    if {$px == $t0x || $px == $t1x} continue
    bt::via3 $px [expr {$yb + 68}]
    bt::via2 $px [expr {$yb + 68}]
    bt::crect metal3 $px [expr {$yb + 68}] 76 160   ;# met3 minimum area (0.24 um2)
}
# capacitor terminals: met4 down to the pin line, via3 + via2
lassign $cc a b c e
bt::rect metal4 [expr {$t0x - 60}] [expr {$yb + 34}] [expr {$t0x + 60}] [expr {$capy + $b + 10}]
lassign $strip a b c e
bt::rect metal4 [expr {$t1x - 40}] [expr {$yb + 34}] [expr {$t1x + 40}] [expr {$capy + $b + 10}]
foreach tx [list $t0x $t1x] { bt::via3 $tx [expr {$yb + 68}]; bt::via2 $tx [expr {$yb + 68}]; bt::crect metal3 $tx [expr {$yb + 68}] 76 160 }
set tr [bt::channel_paint $plan above $ych $yb]
set ybase 0
bt::connectors $conn [dict create channel $tr] $cellpins $ybase
if {[catch {bt::finish_top $top $out $conn $cellpins $ybase} wha]} { puts $wha; exit 1 }
lassign $wha w h a
puts "LAYOUT $top: $w x $h um, area $a um2, blocks [expr {[llength $blocks] / 2}], tracks [dict get $plan ntr]"
quit -noprompt
