# verify/drc.tcl CELL: DRC of build/layout/CELL.gds (KLayout, kit full deck) and build/layout/CELL.mag
# (Magic drc(full)), each in its own process. Prints "drc CELL klayout N" and "drc CELL magic N";
# exit 1 if either is non-zero or a tool did not produce its count. Reports in build/verify/CELL/.
#   tclsh verify/drc.tcl CELL
# A tool's output that is not what it writes on a complete run (a file that is not a KLayout report database, one
# without its rule categories or cut off; Magic output without its count or after failing to read the cell) gives
# no count: that is a failure, never 0.
# The pass/fail decision is drc::verdict (and the counts drc::klayout_count / drc::magic_count read from each
# tool's output); tests/gates.tcl calls them on synthetic input (source this file: the run below is skipped).
namespace eval drc {}
# the count of a KLayout report (.lyrdb text): its items (KLayout's exit code is 0 even with violations); a text
# that is not a whole report database with the deck's rule categories and an items section gives what is missing
proc drc::klayout_count {report} {
    if {![regexp {<report-database>} $report]} { return "not a KLayout report (no <report-database>)" }
    if {![regexp {</report-database>\s*$} $report]} { return "KLayout report cut off (no closing </report-database>)" }
    if {![regexp {<categories>(.*?)</categories>} $report -> cats] || ![regexp {<category>\s*<name>[^<]+</name>} $cats]} {
        return "KLayout report without rule categories"
    }
    if {![regexp {<items>(.*)</items>} $report -> items]} { return "KLayout report without an items section" }
    set n [regexp -all {<item>} $items]
    if {$n != [regexp -all {</item>} $items]} { return "KLayout report with an unclosed item" }
    return $n
}
# the count Magic printed (one line MAGICDRC N) after reading the cell, or "" when it printed none, printed more
# than one, or could not read a cell (Magic then checks an empty new cell and prints 0)
proc drc::magic_count {output} {
    set counts [regexp -all -inline -line {^MAGICDRC (\d+)$} $output]
    if {[llength $counts] != 2} { return "" }
    if {![regexp -line {^Cell \S+ read from} $output]} { return "" }
    if {[regexp -line {couldn't be read|contained format error|^Creating new cell} $output]} { return "" }
    return [lindex $counts 1]
}
# one tool's count -> PASS (an integer 0) or FAIL (any error, or no count at all)
proc drc::verdict {n} { expr {[string is integer -strict $n] && $n == 0 ? "PASS" : "FAIL"} }
if {!([info exists argv0] && [file normalize $argv0] eq [file normalize [info script]])} return

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout lib.tcl]
if {[llength $argv] != 1} { puts stderr "usage: tclsh verify/drc.tcl CELL"; exit 2 }
set cell [lindex $argv 0]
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
    return "no count, or the cell not read (see [file join $dir magic.log])"
}

foreach tool {klayout magic} {
    set n [${tool}_drc]
    puts "drc $cell $tool $n"
    if {[drc::verdict $n] ne "PASS"} { set bad 1 }
    lappend rows [list drc_errors:$cell:$tool [expr {[string is integer -strict $n] ? $n : "none"}] count]
}
bt::layout_result $root drc $cell $rows
exit $bad
