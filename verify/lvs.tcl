# verify/lvs.tcl CELL: LVS of the Magic layout build/layout/CELL.mag against the xschem netlist of xschem/CELL.sch.
# Extraction (ext2spice lvs) in a separate Magic process, xschem netlist with top_is_subckt, netgen with the
# kit's sky130A_setup.tcl and -json. Pass = "Circuits match uniquely." AND no "Property errors were found"
# AND empty badnets / badelements / properties in the JSON (netgen's exit code and last line lie).
# Prints "lvs CELL match" or "lvs CELL FAIL: <finding>"; exit 0 / 1. Files in build/verify/CELL/.
# The pass/fail decision is lvs::findings on the report's and the JSON's text (empty = match); tests/gates.tcl
# calls it on synthetic texts (source this file: the run below is skipped).
namespace eval lvs {}
# netgen's report text and JSON text -> the list of findings, sorted and unique; empty when the circuits match
proc lvs::findings {txt js} {
    set findings {}
    if {![regexp {Circuits match uniquely\.} $txt]} {
        set m ""
        regexp {(Netlists do not match[^\n]*)} $txt -> m
        if {$m eq ""} { regexp {([^\n]*(mismatch|do not match)[^\n]*)} $txt -> m }
        lappend findings [expr {$m eq "" ? "circuits do not match" : $m}]
    }
    if {[regexp {Property errors were found} $txt]} { lappend findings "property errors" }
    foreach key {badnets badelements properties} {
        # a non-empty list after the key
        if {[regexp "\"$key\":\\s*\\\[\\s*\[^\\\]\\s\]" $js]} { lappend findings "non-empty $key in JSON" }
    }
    foreach ln [split $txt \n] {
        if {[regexp {^(Final result: )?(Top level cell failed pin matching|Device classes .* mismatch|Number of (devices|nets).*\*\*)} $ln]} {
            lappend findings [string trim $ln]
        }
    }
    return [lsort -unique $findings]
}
if {!([info exists argv0] && [file normalize $argv0] eq [file normalize [info script]])} return

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout lib.tcl]
if {[llength $argv] != 1} { puts stderr "usage: tclsh verify/lvs.tcl CELL"; exit 2 }
set cell [lindex $argv 0]
set lay [bt::layout_dir $root]
set dir [bt::verify_dir $root $cell]
file mkdir $dir
set pdk [file join [bt::pdk] sky130A]
proc fail {msg} { global cell root; bt::layout_result $root lvs $cell [list [list lvs_match:$cell 0 bool]]; puts "lvs $cell FAIL: $msg"; exit 1 }

# 1. extraction
if {![file exists [file join $lay $cell.mag]]} { fail "no layout [file join $lay $cell.mag]" }
foreach f [glob -nocomplain -directory $dir *.ext] { file delete $f }
set s "cd $dir\naddpath $lay\nload $cell\nselect top cell\nextract path $dir\nextract no all\nextract all\n"
append s "ext2spice lvs\next2spice -o [file join $dir $cell.lay.spice]\n"
set o [bt::magic_run $s [file join $dir extract.tcl]]
set fh [open [file join $dir extract.log] w]; puts $fh $o; close $fh
set layspice [file join $dir $cell.lay.spice]
if {![file exists $layspice]} { fail "extraction wrote no netlist (see [file join $dir extract.log])" }

# 2. schematic netlist
if {[catch {bt::xschem_netlist $root $cell [file join $dir sch]} schspice]} { fail "schematic netlist: $schspice" }

# 3. netgen
set log [file join $dir netgen.log]
file delete $log [file join $dir netgen.json]
catch {exec netgen -batch lvs "$layspice $cell" "$schspice $cell" [file join $pdk libs.tech netgen sky130A_setup.tcl] \
    $log -json > [file join $dir netgen.out] 2>@1}
if {![file exists $log]} { fail "netgen wrote no report" }
set fh [open $log]; set txt [read $fh]; close $fh
set json ""
foreach j [list [file join $dir netgen.json] [file rootname $log].json] { if {[file exists $j]} { set json $j } }
if {$json eq ""} { fail "netgen wrote no JSON" }
set fh [open $json]; set js [read $fh]; close $fh
set findings [lvs::findings $txt $js]
if {[llength $findings]} { fail [join $findings "; "] }
bt::layout_result $root lvs $cell [list [list lvs_match:$cell 1 bool]]
puts "lvs $cell match"
exit 0
