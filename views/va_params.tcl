# Parameters of the Verilog-A channel model (views/channel.va) from the transistor-level channel's measured figures.
#
#   tclsh views/va_params.tcl [-write 1] [-fit 1]
#       Reads the transistor-level results at tt/27/1.80 (build/results/B.schematic.tsv when newer than the
#       channel schematics and the bench, else build/views/tt/B.schematic.tsv, run through the runner at tt when
#       missing or stale), derives every measured parameter with its source, fits walk_k to the measured time
#       walk (the model run through the transistor bench tb_time_walk, secant on walk_k), and with -write 1 (the
#       default) rewrites the block between the BEGIN/END markers of views/channel.va. Prints the table.
#
# Library (tests/test_va_model.tcl, sim/datasheet.tcl): source with ::vap::main unset.
#   vap::tt_results {bench ...} ?view? -> dict bench -> dict quantity -> value (tt/27/1.80)
#   vap::va_variant SRC DST         write the model twin of a channel bench (same measurement code)
#   vap::derive RESULTS             dict param -> {value source}
#   vap::va_params ?file?           dict param -> value (the parameter defaults now in channel.va)
package require Tcl 8.6
source [file join [file dirname [info script]] .. sim runner.tcl]
source [file join [file dirname [info script]] build_va.tcl]
source [file join [file dirname [info script]] va_model_lines.tcl]

namespace eval ::vap {
    variable root $::runner::root
    variable va [file join $root views channel.va]
    variable dir [file join $root build views]
    variable ttdir [file join $root build views tt]
    # benches whose tt figures the model takes or is compared on; va_threshold is views/tb_threshold.sch
    variable registry_extra [list va_threshold views/tb_threshold.sch op_vin,thr_d,thr_vtrip,thr_vcm]
    # the measured parameters, in the order they are written
    variable measured {gain gr0 gr1 gr2 gr3 gr4 gr5 gr6 gr7 g25_ratio tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7
        cinj kth_ap kth_an vcm vrest voff walk_k idd enc_e frac_1f frac_par}
}

proc ::vap::fail {msg} { return -code error -errorcode BEAMTRIM $msg }

# --- registry: sim/benches.tsv plus the views' threshold bench ------------------------------------------------
proc ::vap::registry {{view schematic}} {
    variable dir
    variable root
    variable registry_extra
    file mkdir $dir
    set reg [file join $dir benches_$view.tsv]
    set fh [open [file join $root sim benches.tsv] r]; set text [read $fh]; close $fh
    set lines {}
    foreach l [split [string trim $text] \n] {
        if {[string match #* $l]} continue
        set f [split $l \t]
        if {$view eq "va" && [lindex $f 0] ne "bench"} {
            # the model twin of each bench (written by va_variant into build/views/va/)
            set sch [file join build views va [file tail [lindex $f 1]]]
            set f [lreplace $f 1 1 $sch]
        }
        lappend lines [join $f \t]
    }
    lassign $registry_extra b sch q
    if {$view eq "va"} { set sch [file join build views va [file tail $sch]] }
    lappend lines [join [list $b $sch $q 1 1 ci ci no] \t]
    set fh [open $reg w]; puts $fh [join $lines \n]; close $fh
    return $reg
}

proc ::vap::bench_schematic {bench} {
    variable root
    variable registry_extra
    if {$bench eq [lindex $registry_extra 0]} { return [file join $root [lindex $registry_extra 1]] }
    set ::env(BEAMTRIM_BENCHES) [file join $root sim benches.tsv]
    set info [runner::bench_info $bench]
    unset ::env(BEAMTRIM_BENCHES)
    return [dict get $info schematic]
}

# newest input a bench's transistor figures depend on
proc ::vap::deps_mtime {bench} {
    variable root
    set files [concat [glob -directory [file join $root xschem] *.sch] [list [bench_schematic $bench] \
                   [file join $root sim op_checked.ngs] [file join $root spec peaking_codes.tsv]]]
    return [tcl::mathfunc::max {*}[lmap f $files {file mtime $f}]]
}

proc ::vap::tt_rows {file} {
    set d [dict create]
    if {![file exists $file]} { return $d }
    foreach r [runner::read_results $file] {
        if {[dict get $r corner] eq "tt" && [dict get $r temp] == 27 && abs([dict get $r vdd] - 1.80) < 1e-6} {
            dict set d [dict get $r quantity] [dict get $r value]
        }
    }
    return $d
}

# figures of a bench at tt from build/results or the cache when current, else {} (nothing is run)
proc ::vap::tt_current {bench} {
    variable root
    variable ttdir
    set need [deps_mtime $bench]
    foreach f [list [file join $root build results $bench.schematic.tsv] [file join $ttdir $bench.schematic.tsv]] {
        if {[file exists $f] && [file mtime $f] >= $need && [complete $bench [tt_rows $f]]} { return [tt_rows $f] }
    }
    return {}
}

# The ENC bench gives ENC against peaking time (all 8 codes) only in its full form (__FULL__ = 1); the CI form
# has codes 4 and 5. The model's noise fit needs the full form, at tt only.
proc ::vap::mode {bench} { expr {$bench eq "enc_noise" ? "full" : "ci"} }
proc ::vap::complete {bench rows} {
    if {![dict size $rows]} { return 0 }
    if {$bench eq "enc_noise"} { return [dict exists $rows enc_vs_code:code7] }
    return 1
}

# Transistor-level (view schematic) or model (view va) figures at tt/27/1.80 of the benches, run where needed.
# params (model only): runner -param overrides, e.g. {vamodel_walk_k 3e-12}. Returns dict bench -> figures.
proc ::vap::tt_results {benches {view schematic} {params {}} {tag ""}} {
    variable root
    variable ttdir
    variable va
    set out [dict create]
    set jobs {}
    set reg [registry $view]
    if {$view eq "va"} {
        lassign [build_va::build 0] osdi
        foreach b $benches { va_variant [bench_schematic $b] [file join $root build views va [file tail [bench_schematic $b]]] $osdi }
    }
    foreach b $benches {
        set cache [file join $ttdir $b.$view$tag.tsv]
        set main [file join $root build results $b.schematic.tsv]
        if {$view eq "schematic"} {
            set need [deps_mtime $b]
            if {[file exists $main] && [file mtime $main] >= $need && [complete $b [tt_rows $main]]} { dict set out $b [tt_rows $main]; continue }
            if {[file exists $cache] && [file mtime $cache] >= $need && [complete $b [tt_rows $cache]]} { dict set out $b [tt_rows $cache]; continue }
        }
        set ::env(BEAMTRIM_BENCHES) $reg
        set info [runner::bench_info $b]
        set net [runner::netlist [dict get $info schematic] [file join $root build netlist $b.$view]]
        # the model twin runs as view schematic (the runner knows schematic and extracted) with a marker
        # parameter, so its work folder is not the transistor run's
        set p [expr {$view eq "va" ? [concat {vamodel_twin 1} $params] : $params}]
        lappend jobs [runner::prepare $b view schematic corner tt temp 27 vdd 1.80 netlist $net params $p mode [mode $b]]
        unset ::env(BEAMTRIM_BENCHES)
    }
    if {[llength $jobs]} {
        lassign [runner::run_parallel $jobs "$view tt"] rows errs
        if {[llength $errs]} { fail [lindex $errs 0] }
        file mkdir $ttdir
        foreach b $benches {
            if {[dict exists $out $b]} continue
            set mine [lmap r $rows {expr {[lindex $r 0] eq $b ? $r : [continue]}}]
            set cache [file join $ttdir $b.$view$tag.tsv]
            runner::write_results $cache $mine
            dict set out $b [tt_rows $cache]
        }
    }
    return $out
}

# --- the model twin of a channel bench --------------------------------------------------------------------------
# Same file, the channel instance netlisted as the OSDI device (spice_sym_def + schematic=, as tb_va_model.sch),
# a code block loading build/views/channel.osdi with every measured parameter as .param vamodel_<p> (so a run
# can override one with -param), and the checked operating point (op_checked.ngs probes transistor nodes)
# replaced by a plain op.
proc ::vap::va_variant {src dst osdi} {
    set fh [open $src r]; set text [read $fh]; close $fh
    set pins "IN CAL IREF RF25 S0 S1 S2 AP AN DOUT VDD VSS"
    set def "schematic=channel_va\nspice_sym_def=\".subckt channel_va $pins\nN1 $pins chmod\n.ends\""
    if {![regsub {(C \{channel\.sym\} [^\{]*\{name=xch)\s*\}} $text "\\1\n$def\}" text]} { fail "no channel instance xch in [file tail $src]" }
    set text [string map [list "source op_checked.ngs" "op\nlet opok = 1"] $text]
    variable va
    set lines [string map [list "\{" "\\\{" "\}" "\\\}"] [va_model_lines $va]]
    set code ".control\npre_osdi [file normalize $osdi]\n.endc\n$lines"
    append text "\nC {devices/code_shown.sym} 0 -600 0 0 {name=vamodel only_toplevel=false value=\"$code\"}\n"
    file mkdir [file dirname $dst]
    set fh [open $dst w]; puts -nonewline $fh $text; close $fh
    return $dst
}

# the parameter defaults of channel.va (every `parameter real name = number`)
proc ::vap::va_params {{file ""}} {
    variable va
    if {$file eq ""} { set file $va }
    set fh [open $file r]; set text [read $fh]; close $fh
    set d [dict create]
    foreach {- name value} [regexp -all -inline -line {^\s*parameter\s+real\s+(\w+)\s*=\s*([-+0-9.eE]+)} $text] {
        dict set d $name $value
    }
    return $d
}

# --- parameters from the figures ------------------------------------------------------------------------------
proc ::vap::get {res bench q} {
    if {![dict exists $res $bench $q]} { fail "no $bench $q at tt/27/1.80" }
    return [dict get $res $bench $q]
}

# least squares y = a + b x; returns {a b}
proc ::vap::linfit {xs ys} {
    set n [llength $xs]; set sx 0; set sy 0; set sxx 0; set sxy 0
    foreach x $xs y $ys { set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]; set sxx [expr {$sxx + $x*$x}]; set sxy [expr {$sxy + $x*$y}] }
    set b [expr {($n * $sxy - $sx * $sy) / ($n * $sxx - $sx * $sx)}]
    return [list [expr {($sy - $b * $sx) / $n}] $b]
}

# ENC^2 = a (tref/tp) + b + c (tp/tref): series white, 1/f, parallel white; least squares on the codes, a term that
# comes out negative is dropped and the rest refitted. Returns {enc_at_tref frac_1f frac_par}.
proc ::vap::enc_fit {tps encs tref} {
    set terms {a b c}
    while {1} {
        # normal equations for the kept terms
        set rows {}
        foreach tp $tps e $encs {
            set x [dict create a [expr {$tref / $tp}] b 1.0 c [expr {$tp / $tref}]]
            lappend rows [list [lmap t $terms {dict get $x $t}] [expr {$e * $e}]]
        }
        set n [llength $terms]
        set A {}; set B {}
        for {set i 0} {$i < $n} {incr i} {
            set ra {}
            for {set j 0} {$j < $n} {incr j} {
                set s 0; foreach r $rows { set s [expr {$s + [lindex $r 0 $i] * [lindex $r 0 $j]}] }; lappend ra $s
            }
            lappend A $ra
            set s 0; foreach r $rows { set s [expr {$s + [lindex $r 0 $i] * [lindex $r 1]}] }; lappend B $s
        }
        set sol [solve $A $B]
        set drop ""
        foreach t $terms v $sol { if {$v < 0} { set drop $t } }
        if {$drop eq "" || [llength $terms] == 1} break
        set terms [lsearch -all -inline -not $terms $drop]
    }
    set c [dict create a 0.0 b 0.0 c 0.0]
    foreach t $terms v $sol { dict set c $t [expr {max(0.0, $v)}] }
    set tot [expr {[dict get $c a] + [dict get $c b] + [dict get $c c]}]
    return [list [expr {sqrt($tot)}] [expr {[dict get $c b] / $tot}] [expr {[dict get $c c] / $tot}]]
}
# Gaussian elimination, small systems
proc ::vap::solve {A B} {
    set n [llength $B]
    for {set i 0} {$i < $n} {incr i} { lset A $i [concat [lindex $A $i] [lindex $B $i]] }
    for {set i 0} {$i < $n} {incr i} {
        set p $i
        for {set r [expr {$i + 1}]} {$r < $n} {incr r} { if {abs([lindex $A $r $i]) > abs([lindex $A $p $i])} { set p $r } }
        set tmp [lindex $A $i]; lset A $i [lindex $A $p]; lset A $p $tmp
        for {set r 0} {$r < $n} {incr r} {
            if {$r == $i} continue
            set f [expr {[lindex $A $r $i] / double([lindex $A $i $i])}]
            set row {}
            foreach a [lindex $A $r] b [lindex $A $i] { lappend row [expr {$a - $f * $b}] }
            lset A $r $row
        }
    }
    set x {}
    for {set i 0} {$i < $n} {incr i} { lappend x [expr {[lindex $A $i end] / double([lindex $A $i $i])}] }
    return $x
}

# dict param -> {value source}; walk_k is fitted separately (fit_walk), here it keeps the file's value
proc ::vap::derive {res} {
    set p [dict create]
    set g [get $res charge_response gain:leak0]
    dict set p gain [list [expr {$g * 1e-3}] "charge_response gain:leak0 = [format %.4g $g] mV/fC (Rf 50 kOhm, code 2, 0 uA)"]
    set g25 [get $res charge_response gain_rf25k:leak0]
    dict set p g25_ratio [list [expr {$g25 / $g}] "charge_response gain_rf25k:leak0 / gain:leak0 = [format %.4g $g25] / [format %.4g $g]"]
    set a2 [get $res peaking_codes peak_2fc:code2]
    # the charge the channel takes from a nominal 2 fC step (52 fF x dV) is a2/g: the injection capacitor as seen
    dict set p cinj [list [expr {52e-15 * $a2 / (2.0 * $g)}] "52 fF x peaking_codes peak_2fc:code2 / (2 fC x gain:leak0) = 52 fF x [format %.4g $a2] / (2 x [format %.4g $g])"]
    for {set c 0} {$c < 8} {incr c} {
        set a [get $res peaking_codes peak_2fc:code$c]
        dict set p gr$c [list [expr {$a / $a2}] "peaking_codes peak_2fc:code$c / peak_2fc:code2 = [format %.4g $a] / [format %.4g $a2] mV"]
        set tp [get $res peaking_codes peaking_time:code$c]
        dict set p tp$c [list [expr {$tp * 1e-9}] "peaking_codes peaking_time:code$c = [format %.4g $tp] ns"]
    }
    # threshold: v(ap)-v(an) against the current sunk (0.5 uA per LSB), slope by least squares over k = 0..255
    set d0 [get $res va_threshold thr_d:ap:k0]
    foreach side {ap an} sign {-1 1} {
        set xs {0.0}; set ys [list $d0]
        foreach k {16 64 128 255} { lappend xs [expr {$k * 0.5}]; lappend ys [get $res va_threshold thr_d:$side:k$k] }
        lassign [linfit $xs $ys] a b
        dict set p kth_$side [list [expr {$sign * $b}] "va_threshold thr_d:$side:k0..k255, least-squares slope [format %.4g $b] mV/uA"]
    }
    dict set p vcm [list [get $res va_threshold thr_vcm] "va_threshold thr_vcm = [format %.4g [get $res va_threshold thr_vcm]] V"]
    dict set p vrest [list [expr {$d0 * 1e-3}] "va_threshold thr_d:ap:k0 = [format %.4g $d0] mV (v(ap)-v(an) at rest)"]
    set vt [get $res va_threshold thr_vtrip]
    set wk [expr {[dict exists [va_params] walk_k] ? [dict get [va_params] walk_k] : 2.5e-12}]
    dict set p voff [voff $vt $wk]
    dict set p walk_k [list $wk "fitted: model time_walk through tb_time_walk = transistor time_walk"]
    set i [get $res supply_op supply_current]
    dict set p idd [list [expr {($i - 0.010) * 1e-3}] "supply_op supply_current = [format %.4g $i] mA less the 10 uA IREF"]
    # ENC against peaking time: 2 uA, Rf 50 kOhm, every code (left out when the ENC bench's figures are not given)
    if {![dict exists $res enc_noise]} { return $p }
    set tps {}; set encs {}
    for {set c 0} {$c < 8} {incr c} {
        lappend tps [get $res enc_noise tp_meas:leak2:rf0:code$c]
        lappend encs [get $res enc_noise enc_vs_code:code$c]
    }
    lassign [enc_fit $tps $encs 8.0] e f1 fp
    set src "enc_noise enc_vs_code:code0..7 at tp_meas (2 uA, Rf 50 kOhm): ENC^2 = a/tp + b + c tp fit"
    dict set p enc_e [list $e "$src, ENC at 8 ns"]
    dict set p frac_1f [list $f1 "$src, b share"]
    dict set p frac_par [list $fp "$src, c share"]
    return $p
}

# The model's integrator fires on a slow ramp when u (1 - c/2)/walk_k = c/t_rst at c = 1, i.e. 2 walk_k/t_rst above
# voff: voff is the measured trip level less that, so the model trips where the transistor channel does.
proc ::vap::voff {vt wk} {
    set tr [dict get [va_params] t_rst]
    return [list [expr {$vt * 1e-3 - 2.0 * $wk / $tr}] "va_threshold thr_vtrip = [format %.4g $vt] mV less 2 walk_k/t_rst (the model's static overdrive)"]
}

# Rewrite the block between the markers of channel.va
proc ::vap::write_va {p {file ""}} {
    variable va
    variable measured
    if {$file eq ""} { set file $va }
    set fh [open $file r]; set text [read $fh]; close $fh
    set b [string first "    // BEGIN measured parameters" $text]
    set e [string first "    // END measured parameters" $text]
    if {$b < 0 || $e < 0} { fail "no BEGIN/END measured parameters markers in [file tail $file]" }
    # the BEGIN line and the comment line after it stay
    set bl [string first \n $text [expr {[string first \n $text $b] + 1}]]
    set head [string range $text 0 $bl]
    set lines {}
    foreach k $measured {
        lassign [dict get $p $k] v src
        set range [expr {$k in {vcm vrest voff} ? "" : ($k in {frac_1f frac_par} ? " from \[0:1\]" : " from \[0:inf)")}]
        lappend lines "    parameter real $k = [format %.6g $v]$range;  // $src"
    }
    set text "$head[join $lines \n]\n[string range $text $e end]"
    set fh [open $file w]; puts -nonewline $fh $text; close $fh
}

# the model's time walk through tb_time_walk at walk_k k (voff follows k: the trip level stays the measured one)
proc ::vap::walk_at {k vt} {
    set params [list vamodel_walk_k $k vamodel_voff [lindex [voff $vt $k] 0]]
    dict get [tt_results time_walk va $params _fit] time_walk time_walk
}

# walk_k so that the model's time walk (tb_time_walk, its model twin) equals the transistor's: secant on log walk_k,
# walk_k kept in [1e-15, 1e-10] V s. When the pulse shape alone (an ideal comparator, walk_k at its floor) already
# walks more than the transistor channel, the floor is taken and the residual reported (the test holds the walk to
# its stated tolerance, not to the fit's). Returns {walk_k walk log}.
proc ::vap::fit_walk {target vt {tol 0.02}} {
    set lo 1e-15; set hi 1e-10
    set k1 [expr {max($lo, min($hi, [dict get [va_params] walk_k]))}]
    set w1 [walk_at $k1 $vt]
    set log [list [list $k1 $w1]]
    set k2 [expr {max($lo, min($hi, $k1 * ($w1 < $target ? 1.5 : 0.67)))}]
    if {$k2 == $k1} { set k2 [expr {$k1 == $lo ? $lo * 1.5 : $hi / 1.5}] }
    for {set i 0} {$i < 8} {incr i} {
        set w2 [walk_at $k2 $vt]
        lappend log [list $k2 $w2]
        if {abs($w2 - $target) < $tol} break
        if {$w2 == $w1} break
        set k3 [expr {exp(log($k2) + (log($k2) - log($k1)) * ($target - $w2) / ($w2 - $w1))}]
        set k3 [expr {max($k2 / 4, min($k2 * 4, $k3))}]
        if {$k3 <= $lo} { set k3 $lo; if {$k2 == $lo} break }
        if {$k3 >= $hi} { set k3 $hi; if {$k2 == $hi} break }
        set k1 $k2; set w1 $w2; set k2 $k3
    }
    set best [lindex [lsort -real -index 2 [lmap p $log {list {*}$p [expr {abs([lindex $p 1] - $target)}]}]] 0]
    return [list [lindex $best 0] [lindex $best 1] $log]
}

proc ::vap::main {argv} {
    variable measured
    set o [dict create -write 1 -fit 1]
    foreach {k v} $argv { if {![dict exists $o $k]} { fail "unknown option $k" }; dict set o $k $v }
    set t0 [clock milliseconds]
    set res [tt_results {charge_response peaking_codes supply_op enc_noise time_walk va_threshold}]
    set p [derive $res]
    if {[dict get $o -write]} {
        write_va $p
        build_va::compile 1
        if {[dict get $o -fit]} {
            set target [get $res time_walk time_walk]
            lassign [fit_walk $target [get $res va_threshold thr_vtrip]] k w log
            dict set p voff [voff [get $res va_threshold thr_vtrip] $k]
            set how [expr {abs($w - $target) < 0.02 ? "fitted" : "best fit (the pulse shape with this comparator walks more than the transistor channel)"}]
            dict set p walk_k [list $k "$how: model time_walk [format %.3f $w] ns through tb_time_walk, transistor time_walk [format %.3f $target] ns"]
            write_va $p
            build_va::compile 1
        }
    }
    foreach k $measured {
        lassign [dict get $p $k] v src
        puts [format "  %-10s %-12.6g %s" $k $v $src]
    }
    puts [format "va_params: %d parameters from the transistor-level results%s, %.1f s" [llength $measured] \
              [expr {[dict get $o -write] ? " -> views/channel.va" : ""}] [expr {([clock milliseconds] - $t0) / 1000.0}]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {vap::main $::argv} msg]} { puts stderr "va_params: $msg"; exit 1 }
}
