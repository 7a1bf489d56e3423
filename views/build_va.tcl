# Compile the Verilog-A model of the channel (views/channel.va) with OpenVAF into build/views/channel.osdi and
# check that ngspice loads it: a small deck with `pre_osdi` (in a .control block of the netlist; the path is
# absolute, ngspice resolves a relative one against the netlist) instantiates the device and solves an op.
#   tclsh views/build_va.tcl            exit 0 and "views: channel.osdi ... loads in ngspice" on success,
#                                       exit 1 with one line otherwise
# Library use: `source views/build_va.tcl` with ::build_va::main unset does not run; call build_va::build.
package require Tcl 8.6
if {[info commands ::runner::spiceinit] eq ""} { source [file join [file dirname [info script]] .. sim runner.tcl] }

namespace eval ::build_va {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable va [file join $root views channel.va]
    variable outdir [file join $root build views]
    variable osdi [file join $outdir channel.osdi]
}

proc ::build_va::fail {msg} { return -code error -errorcode BEAMTRIM $msg }

# Compile when the .osdi is missing or older than the source (or always with force 1). Returns the .osdi path.
proc ::build_va::compile {{force 0} {src ""} {out ""}} {
    variable va
    variable osdi
    if {$src eq ""} { set src $va }
    if {$out eq ""} { set out $osdi }
    if {[auto_execok openvaf] eq ""} { fail "openvaf is not installed (make setup names it)" }
    if {!$force && [file exists $out] && [file mtime $out] >= [file mtime $src]} { return $out }
    file mkdir [file dirname $out]
    file delete -force $out
    if {[catch {exec openvaf $src -o $out 2>@1} log] || ![file exists $out]} {
        set lines [lmap l [split $log \n] { expr {[regexp {(?i)error} $l] ? [string trim $l] : [continue]} }]
        fail "openvaf failed on [file tail $src]: [expr {[llength $lines] ? [lindex $lines 0] : [string trim $log]}]"
    }
    return $out
}

# Load check: op of the device with a supply, IREF and the logic pins tied; the supply current must be the
# model's idd (2.8 mA default) plus the small pin currents.
proc ::build_va::load_check {{out ""}} {
    variable osdi
    variable outdir
    if {$out eq ""} { set out $osdi }
    set dir [file join $outdir loadcheck]
    file mkdir $dir
    set deck [file join $dir loadcheck.spice]
    set fh [open $deck w]
    puts $fh "* Beam-Trim: OSDI load check of the channel model
.model chmod beamtrim_channel
N1 in cal iref rf25 s0 s1 s2 ap an dout vdd 0 chmod
VDD vdd 0 1.8
IREF vdd iref 10u
CDET in 0 5p
VCAL cal 0 0.9
VRF rf25 0 0
VS0 s0 0 1.8
VS1 s1 0 0
VS2 s2 0 0
ITHP ap 0 5u
.control
pre_osdi [file normalize $out]
op
let idd = -i(vdd) * 1e3
echo RESULT loadcheck_idd \$&idd mA
let vd = v(dout)
echo RESULT loadcheck_dout \$&vd V
.endc
.end"
    close $fh
    runner::spiceinit $dir
    catch {exec sh -c "cd [list $dir] && ngspice -b loadcheck.spice" 2>@1} log
    if {![regexp -line {^RESULT loadcheck_idd (\S+) mA} $log -> idd] || [regexp -line {(?i)^\s*error.*$} $log bad]} {
        set why [expr {[info exists bad] ? [string trim $bad] : "no supply current reported"}]
        fail "ngspice did not load [file tail $out]: $why"
    }
    return $idd
}

proc ::build_va::build {{force 0}} {
    set out [compile $force]
    set idd [load_check $out]
    return [list $out $idd]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set t0 [clock milliseconds]
    if {[catch {build_va::build [expr {"-force" in $::argv}]} r]} {
        puts stderr "views: $r"
        exit 1
    }
    lassign $r out idd
    puts [format "views: %s compiled and loads in ngspice (op: supply %.3f mA), %.1f s" \
              [file join build views [file tail $out]] $idd [expr {([clock milliseconds] - $t0) / 1000.0}]]
}
