# verify/drc.tcl CELL: DRC of build/layout/CELL.gds (KLayout, kit full deck) and build/layout/CELL.mag
# (Magic drc(full)), each in its own process. Prints "drc CELL klayout N" and "drc CELL magic N";
# exit 1 if either is non-zero or a tool did not produce its count. Reports in build/verify/CELL/.
#   tclsh verify/drc.tcl CELL [-only klayout|magic]
# The pass/fail decision is drc::verdict (and the counts drc::klayout_count / drc::magic_count read from each
# tool's output); tests/gates.tcl calls them on synthetic input (source this file: the run below is skipped).
namespace eval drc {}
# the count of a KLayout report (.lyrdb text): its items (KLayout's exit code is 0 even with violations)
proc drc::klayout_count {report} { return [regexp -all {<item>} $report] }
# the count Magic printed (MAGICDRC N), or "" when it printed none
proc drc::magic_count {output} {
    if {[regexp {MAGICDRC (\d+)} $output -> n]} { return $n }
    return ""
}
# one tool's count -> PASS (an integer 0) or FAIL (any error, or no count at all)
proc drc::verdict {n} { expr {[string is integer -strict $n] && $n == 0 ? "PASS" : "FAIL"} }
if {!([info exists argv0] && [file normalize $argv0] eq [file normalize [info script]])} return

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout lib.tcl]
set cell [lindex $argv 0]
if {$cell eq ""} { puts stderr "usage: tclsh verify/drc.tcl CELL \[-only klayout|magic\]"; exit 2 }
set only [expr {[lindex $argv 1] eq "-only" ? [lindex $argv 2] : ""}]
set lay [bt::layout_dir $root]
set dir [bt::verify_dir $root $cell]
file mkdir $dir
set pdk [file join [bt::pdk] sky130A]
set bad 0
set rows {}

proc klayout_drc {} {
    global lay dir cell pdk
    set gds [file join $lay $cell.gds]
    if {![file exists $gds]} { return "no GDS $gds" }
    set rep [file join $dir $cell.lyrdb]
    file delete $rep
    catch {exec klayout -b -r [file join $pdk libs.tech klayout drc sky130A_mr.drc] -rd input=$gds \
        -rd top_cell=$cell -rd report=$rep -rd feol=1 -rd beol=1 -rd offgrid=1 \
        > [file join $dir klayout.log] 2>@1}
    if {![file exists $rep]} { return "no report (see [file join $dir klayout.log])" }
    set fh [open $rep]; set txt [read $fh]; close $fh
    return [drc::klayout_count $txt]
}

proc magic_drc {} {
    global lay dir cell
    if {![file exists [file join $lay $cell.mag]]} { return "no $cell.mag" }
    # checked flat: a kit device cell on its own has no tap (the taps are in the parent), so a
    # hierarchical count would report latch-up/tap rules on each subcell checked alone
    set s "cd $lay\ndrc off\nload $cell\nflatten -nolabels bt_drcflat\nload bt_drcflat\nselect top cell\ndrc style drc(full)\ndrc on\ndrc check\ndrc catchup\n"
    append s "set n \[drc listall count total\]\nputs \"MAGICDRC \$n\"\n"
    append s "set fh \[open [file join $dir magic_drc.txt] w\]\nforeach {c l} \[drc listall why\] { puts \$fh \$c; foreach b \$l { puts \$fh \"  \$b\" } }\nclose \$fh\n"
    set o [bt::magic_run $s [file join $dir magic_drc.tcl]]
    set fh [open [file join $dir magic.log] w]; puts $fh $o; close $fh
    set n [drc::magic_count $o]
    if {$n ne ""} { return $n }
    return "no count (see [file join $dir magic.log])"
}

foreach tool {klayout magic} {
    if {$only ne "" && $only ne $tool} continue
    set n [${tool}_drc]
    puts "drc $cell $tool $n"
    if {[drc::verdict $n] ne "PASS"} { set bad 1 }
    lappend rows [list drc_errors:$cell:$tool [expr {[string is integer -strict $n] ? $n : "none"}] count]
}
bt::layout_result $root drc $cell $rows
exit $bad
