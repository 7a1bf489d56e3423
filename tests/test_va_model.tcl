# Verilog-A model of the channel (views/channel.va, issue 9): it compiles with OpenVAF and loads in ngspice;
# the xschem bench xschem/benches/tb_va_model.sch, run through the project's runner (sim/run.tcl with a
# registry written here, outside the sign-off registry), reproduces the model's own parameters: gain within
# 3 %, peaking time per code within 5 %, threshold shift per uA on AP and AN within 3 %, the Rf 25 kOhm gain
# ratio, ENC per code against the closed form, supply current, a discriminator that fires above a 1 fC
# threshold and not below, and the time walk the defaults were tuned to. A planted fault (the model compiled
# with a gain 10 % and an AP threshold coefficient 11 % off the figures the checks hold) must fail the gain
# and threshold checks while the peaking check still passes; an uncompilable model must be refused.
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
set tclsh [info nameofexecutable]
source [file join $root sim runner.tcl]
source [file join $root views build_va.tcl]

set dir [file join $root build tests va_model]
file delete -force $dir
file mkdir $dir
set registry [file join $dir benches_va.tsv]
set fh [open $registry w]
puts $fh [join {bench schematic quantities runs_ci runs_full set_ci set_full mismatch} \t]
puts $fh [join {va_model xschem/benches/tb_va_model.sch
    supply_current,thr_shift_ap,thr_shift_an,gain,peaking_time,enc,disc_fired,walk_delay,time_walk 1 1 ci ci no} \t]
close $fh

# The figures the model is built with: the parameter defaults of views/channel.va, read from the source so the
# checks follow when the lead fills in transistor-level figures. Only the walk target is held here (a tuned
# outcome of walk_k, not a parameter).
proc va_defaults {} {
    set fh [open $build_va::va r]; set text [read $fh]; close $fh
    set d [dict create]
    foreach {- name value} [regexp -all -inline -line {^\s*parameter\s+real\s+(\w+)\s*=\s*([-+0-9.eE]+)} $text] {
        dict set d $name $value
    }
    return $d
}
set va [va_defaults]
set nominal [dict create gain [expr {[dict get $va gain] * 1e3}] g25_ratio [dict get $va g25_ratio] \
                 kth_ap [dict get $va kth_ap] kth_an [dict get $va kth_an] idd [expr {[dict get $va idd] * 1e3}] \
                 enc_e [dict get $va enc_e] tp_enc [expr {[dict get $va tp_enc] * 1e9}] \
                 frac_1f [dict get $va frac_1f] frac_par [dict get $va frac_par] walk 3.5]
set tp_table [lmap c {0 1 2 3 4 5 6 7} { expr {[dict get $va tp$c] * 1e9} }]

# one run of the bench at tt/27/1.80; returns a dict quantity -> value
proc run_bench {tag {params ""}} {
    global root tclsh registry dir
    set out [file join $dir va_model.$tag.tsv]
    set cmd [list $tclsh [file join $root sim run.tcl] -registry $registry -bench va_model \
                 -corner tt -temp 27 -vdd 1.80 -out $out]
    if {$params ne ""} { lappend cmd -param $params }
    exec {*}$cmd 2>@1
    set d [dict create]
    foreach r [runner::read_results $out] { dict set d [dict get $r quantity] [dict get $r value] }
    return $d
}
proc rel {a b} { expr {abs($a - $b) / abs($b)} }

# The checks: each returns a list of failures (empty = pass), so a planted fault can be shown to fail them.
proc check_gain {d {tol 0.03}} {
    global nominal
    set bad {}
    for {set c 0} {$c < 8} {incr c} {
        set g [dict get $d gain:rf0:code$c]
        if {[rel $g [dict get $nominal gain]] > $tol} { lappend bad "gain code $c: $g mV/fC" }
        set g25 [dict get $d gain:rf1:code$c]
        set want [expr {[dict get $nominal gain] * [dict get $nominal g25_ratio]}]
        if {[rel $g25 $want] > $tol} { lappend bad "gain Rf 25k code $c: $g25 mV/fC" }
    }
    return $bad
}
proc check_peaking {d {tol 0.05}} {
    global tp_table
    set bad {}
    for {set c 0} {$c < 8} {incr c} {
        foreach rf {0 1} {
            set tp [dict get $d peaking_time:rf$rf:code$c]
            if {[rel $tp [lindex $tp_table $c]] > $tol} { lappend bad "peaking rf$rf code $c: $tp ns" }
        }
    }
    return $bad
}
proc check_threshold {d {tol 0.03}} {
    global nominal
    set bad {}
    if {[rel [dict get $d thr_shift_ap] [dict get $nominal kth_ap]] > $tol} {
        lappend bad "AP: [dict get $d thr_shift_ap] mV/uA"
    }
    if {[rel [dict get $d thr_shift_an] [expr {-[dict get $nominal kth_an]}]] > $tol} {
        lappend bad "AN: [dict get $d thr_shift_an] mV/uA"
    }
    return $bad
}
# ENC(tau)^2 = enc_e^2 [(1 - f1 - fp) tp_enc/tp + f1 + fp tp/tp_enc]: series white, 1/f, parallel white
proc enc_expected {tp} {
    global nominal
    set r [expr {[dict get $nominal tp_enc] / $tp}]
    set f1 [dict get $nominal frac_1f]; set fp [dict get $nominal frac_par]
    expr {[dict get $nominal enc_e] * sqrt((1 - $f1 - $fp) * $r + $f1 + $fp / $r)}
}
proc check_enc {d {tol 0.03}} {
    global tp_table
    set bad {}
    for {set c 0} {$c < 8} {incr c} {
        set e [dict get $d enc:code$c]
        if {[rel $e [enc_expected [lindex $tp_table $c]]] > $tol} { lappend bad "ENC code $c: $e e-" }
    }
    return $bad
}

set t_start [clock milliseconds]

test compile-load {the model compiles with OpenVAF and ngspice loads it (op supply current = idd + 10 uA IREF)} -body {
    lassign [build_va::build 1] out idd
    list [file exists $out] [expr {abs($idd - [dict get $nominal idd] - 0.01) < 0.005}]
} -result {1 1}

test bench-defaults {the bench's vamodel_* parameters equal the model's defaults (the bench overrides nothing)} -body {
    set fh [open [file join $root xschem benches tb_va_model.sch] r]; set text [read $fh]; close $fh
    set bad {}
    foreach {- name value} [regexp -all -inline {vamodel_(\w+)=([-+0-9.eE]+)} $text] {
        if {abs($value - [dict get $va $name]) > 1e-9 * abs($value)} { lappend bad "$name $value != [dict get $va $name]" }
    }
    set bad
} -result {}

test compile-refused {a model with a syntax error is refused with one line naming openvaf} -body {
    set bad [file join $dir bad.va]
    set fh [open $build_va::va r]; set text [read $fh]; close $fh
    set fh [open $bad w]; puts -nonewline $fh [string map {"I(z3) <+" "I(z3) <+ <+"} $text]; close $fh
    list [catch {build_va::compile 1 $bad [file join $dir bad.osdi]} msg] [string match "openvaf failed on bad.va*" $msg]
} -result {1 1}

test load-refused {a file that is not an OSDI library is refused by the load check} -body {
    set junk [file join $dir junk.osdi]
    set fh [open $junk w]; puts $fh "not a library"; close $fh
    list [catch {build_va::load_check $junk} msg] [string match "ngspice did not load junk.osdi*" $msg]
} -result {1 1}

# the bench itself (runner: netlist by xschem, pre_osdi from the schematic's code block, kit spinit)
set good [run_bench nominal]
set fault [run_bench fault vamodel_gain=66e-3,vamodel_kth_ap=10]

test gain {gain per code within 3 % of the model's gain (60 mV/fC); Rf 25 kOhm gives half within 3 %} -body {
    check_gain $good
} -result {}

test peaking {peaking time per code (both Rf) within 5 % of the table 5..9 ns} -body {
    check_peaking $good
} -result {}

test threshold {threshold shift +kth_ap mV per uA sunk from AP, -kth_an per uA from AN (9, 9), within 3 %} -body {
    check_threshold $good
} -result {}

test enc {ENC per code within 3 % of the closed form from enc_e at tp_enc (690 e-, 8 ns)} -body {
    check_enc $good
} -result {}

test supply {supply current idd (+10 uA IREF) within 1 %} -body {
    expr {[rel [dict get $good supply_current] [expr {[dict get $nominal idd] + 0.01}]] < 0.01}
} -result 1

test discriminator {with a 1 fC threshold: 0.9 fC does not fire, 1.2 fC fires; delay falls with charge;
    walk 1.2..11 fC within 0.5 ns of the 3.5 ns placeholder} -body {
    set d $good
    set delays [lmap q {1.2 1.5 2 3 5 8 11} { dict get $d walk_delay:q$q }]
    list [dict get $d disc_fired:q0.9] [dict get $d disc_fired:q1.2] [expr {$delays eq [lsort -real -decreasing $delays]}] \
        [expr {abs([dict get $d time_walk] - [dict get $nominal walk]) < 0.5}]
} -result {0 1 1 1}

test fault-gain-caught {planted fault: model gain 66 mV/fC fails the 3 % gain check against 60 mV/fC} -body {
    set bad [check_gain $fault]
    list [expr {[llength $bad] == 16}] [string match "gain code 0: 6*" [lindex $bad 0]]
} -result {1 1}

test fault-threshold-caught {planted fault: AP coefficient 10 mV/uA fails the threshold check; AN still passes} -body {
    check_threshold $fault
} -match glob -result {{AP: 10* mV/uA}}

test fault-peaking-unaffected {the faulted run still passes the peaking check: the checks are specific} -body {
    check_peaking $fault
} -result {}

puts [format "test_va_model: two bench runs and the compile checks in %.1f s" [expr {([clock milliseconds] - $t_start) / 1000.0}]]
cleanupTests
