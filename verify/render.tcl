# verify/render.tcl CELL [-out PNG] [-width PX]: KLayout batch render of bt::layout_dir/CELL.gds with the
# kit's layer properties (sky130A.lyp) into build/plots/CELL_layout.png (datasheet figure).
# Prints "render CELL PNG WxH" and exits 0, or "render CELL FAIL: ..." and exits 1.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout lib.tcl]
set cell [lindex $argv 0]
if {$cell eq ""} { puts stderr "usage: tclsh verify/render.tcl CELL \[-out PNG\] \[-width PX\]"; exit 2 }
set png [file join $root build plots ${cell}_layout.png]; set width 1600
foreach {k v} [lrange $argv 1 end] { switch -- $k { -out { set png [file normalize $v] } -width { set width $v } } }
set gds [file join [bt::layout_dir $root] $cell.gds]
proc fail {msg} { global cell; puts "render $cell FAIL: $msg"; exit 1 }
if {![file exists $gds]} { fail "no GDS $gds" }
file mkdir [file dirname $png]
set dir [bt::verify_dir $root $cell]
file mkdir $dir
set lyp [file join [bt::pdk] sky130A libs.tech klayout tech sky130A.lyp]
set py [file join $dir render.py]
set fh [open $py w]
puts $fh [string map [list @GDS@ $gds @PNG@ $png @LYP@ $lyp @W@ $width @CELL@ $cell] {
import pya
lv = pya.LayoutView()
lv.set_config("background-color", "#ffffff")
lv.set_config("grid-visible", "false")
lv.set_config("text-visible", "true")
lv.load_layout("@GDS@", 0)
lv.load_layer_props("@LYP@")
ly = lv.cellview(0).layout()
top = ly.cell("@CELL@")
if top is None:
    raise SystemExit("no cell @CELL@")
lv.select_cell(top.cell_index(), 0)
lv.max_hier()
lv.zoom_fit()
bb = top.dbbox()
w = @W@
h = max(200, int(w * bb.height() / max(bb.width(), 1e-3)))
lv.save_image("@PNG@", w, h)
print("RENDERED %d %d" % (w, h))
}]
close $fh
file delete $png
catch {exec klayout -zz -r $py 2>@1} o
if {![regexp {RENDERED (\d+) (\d+)} $o -> w h] || ![file exists $png]} { fail "klayout: [lindex [split [string trim $o] \n] end]" }
puts "render $cell $png ${w}x$h"
exit 0
