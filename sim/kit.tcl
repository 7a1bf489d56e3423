# The kit check of every entry point: sim/setup.tcl (make setup, which most make targets run first) and every script
# that sources sim/runner.tcl. Beam-Trim supports one process kit, sky130A, installed under $PDK_ROOT. Any other
# $PDK, or a kit that is not there, is refused before any work: one line naming the kit and where it was looked for,
# exit 1, nothing written. No package needed: make setup sources this before tcllib is installed.
namespace eval ::kit { variable supported {sky130A} }

# "" when $PDK (default sky130A) is supported and installed under $PDK_ROOT (default /opt/pdk, as in the Makefile);
# else the one line of refusal
proc ::kit::name {} { expr {[info exists ::env(PDK)] && $::env(PDK) ne "" ? $::env(PDK) : "sky130A"} }
proc ::kit::dir {} {
    file join [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne "" ? $::env(PDK_ROOT) : "/opt/pdk"}] [name]
}
proc ::kit::refusal {} {
    variable supported
    set pdk [name]
    set dir [dir]
    set there [expr {[file isdirectory $dir] ? "installed there" : "not installed there"}]
    if {$pdk ni $supported} {
        return "kit '$pdk' refused: Beam-Trim supports [join $supported {, }] only (looked in $dir: $there)"
    }
    if {![file isdirectory $dir]} {
        return "PDK missing: kit '$pdk' not found at $dir (set PDK_ROOT to the folder that holds $pdk)"
    }
    return ""
}

# for entry points: the refusal on stderr as one line, prefixed by the script's name, then exit 1
proc ::kit::refuse_or_go {{who ""}} {
    if {$who eq ""} { set who [expr {[info exists ::argv0] ? [file tail $::argv0] : "beam-trim"}] }
    set msg [refusal]
    if {$msg ne ""} { puts stderr "$who: $msg"; exit 1 }
}
