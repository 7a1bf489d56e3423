# The model library (sim/models.tcl) and the corners the benches run at.
# 1. res_xhigh_po with its temperature law and noise restored: R(T)/R(25 C) of one device at -40, 27, 85 C within 1 %
#    of the kit's tc1/tc2 formula (read here from the kit's model file, independently of sim/models.tcl), and its noise
#    within 2 % of 4kT/R; both fail in a copy of the design whose sim/models.tcl is planted not to restore
#    (tests/cases/plant_sim_res_unrestored.patch).
# 2. The corner lines the runner writes into decks (section: MOS and res/cap parts, temperature, supply) are those of
#    spec/corners.tsv, for every set; a planted wrong deck line or library section fails.
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root sim runner.tcl]
source [file join $root tests plant.tcl]
set work [file join $root build tests models]
file mkdir $work
runner::spiceinit $work

proc readf {f} { set fh [open $f r]; set t [read $fh]; close $fh; return $t }

# --- the kit's law, read from its files ----------------------------------------------------------------------------
# tc1, tc2, tnom of res_xhigh_po's body card at the typical sheet resistance
proc kit_law {} {
    set dir [models::kit_dir]
    set res [readf [file join $dir continuous models_resistors.spice]]
    regexp {\.model resbody r tc1 = \{([^\}]*)\} tc2 = (\S+) tnom = (\S+)} $res -> tc1 tc2 tnom
    set par [readf [file join $dir continuous parameters_res_nom.spice]]
    regexp {sw_sky130_fd_pr__res_xhigh_po_rs = \{([^\}]*)\}} $par -> rs
    set rs [expr [string map {corner_factor 1} $rs]]
    set tc1 [expr [string map [list sw_sky130_fd_pr__res_xhigh_po_rs $rs] $tc1]]
    return [list $tc1 $tc2 $tnom]
}
proc law {t} {
    lassign [kit_law] tc1 tc2 t0
    expr {1 + $tc1*($t - $t0) + $tc2*($t - $t0)**2}
}

# one 0.69 x 7.9 um xhigh_po at each temperature: {T R noise-density} from ngspice, with the library LIB (a runner's
# model_lib tt); NAME names the deck
proc measure_resistor {name lib} {
    global work
    set deck [file join $work r_$name.spice]
    set fh [open $deck w]
    puts $fh "* one xhigh_po: R(T) from op, thermal noise from .noise
.lib $lib tt
xr a 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=7.9 mult=1
i1 0 a dc 1u ac 1
.control
foreach t 25 -40 27 85
 set temp = \$t
 op
 let r = v(a)/1e-6
 set rv = \$&r
 noise v(a) i1 lin 1 1k 1k
 echo RES \$t \$rv \$&onoise_spectrum
 destroy all
end
.endc
.end"
    close $fh
    catch {exec sh -c "cd [list $work] && ngspice -b [file tail $deck]" 2>@1} log
    set out {}
    foreach {- t r n} [regexp -all -inline -line {^RES (\S+) (\S+) (\S+)$} $log] { lappend out [list $t $r $n] }
    if {[llength $out] != 4} { error "ngspice gave [llength $out] of 4 temperatures: [lindex [split $log \n] end]" }
    return $out
}

# the failures of a measurement against the kit's law: R(T)/R(25) within 1 %, noise within 2 % of 4kT/R
proc judge {meas} {
    set r25 [lindex [lsearch -inline -index 0 $meas 25] 1]
    set bad {}
    foreach m $meas {
        lassign $m t r n
        if {$t == 25} continue
        set want [law $t]
        set got [expr {$r / $r25}]
        if {abs($got / $want - 1) > 0.01} { lappend bad [format "R(%s)/R(25) %.4f, kit law %.4f" $t $got $want] }
        set kt [expr {1.380649e-23 * ($t + 273.15)}]
        set ratio [expr {$n**2 / (4 * $kt * $r)}]
        if {abs($ratio - 1) > 0.02} { lappend bad [format "noise at %s C %.3f of 4kT/R" $t $ratio] }
    }
    return $bad
}

test kit-law-read {the kit's law as this test reads it: tc1 near -2.47e-3/K, R(-40)/R(25) near 1.17} -body {
    lassign [kit_law] tc1 tc2 t0
    list [format %.3e $tc1] $tc2 $t0 [format %.3f [law -40]] [format %.3f [law 85]]
} -result {-2.470e-03 2.7e-6 25 1.172 0.862}

set restored [measure_resistor restored [runner::model_lib tt]]
test resistor-restored {restored: R(T)/R(25) within 1 % of the kit's tc1/tc2 law and noise within 2 % of 4kT/R at -40, 27, 85 C} -body {
    judge $restored
} -result {}

test resistor-unrestored-fails {a copy planted without the restoration (the kit's models as ngspice reads them): the law fails at -40 and 85 C (27 C is within 1 % of 25 C), the noise everywhere} -body {
    set copy [plant::copy [file join $work unrestored]]
    plant::apply $copy tests/cases/plant_sim_res_unrestored.patch
    set i [plant::interp $copy sim/runner.tcl]
    set lib [$i eval {runner::model_lib tt}]
    interp delete $i
    if {![string match $copy/build/* $lib]} { error "the copy's library is not under the copy: $lib" }
    set bad [judge [measure_resistor unrestored $lib]]
    list [lmap b [lsearch -all -inline $bad R(*] {scan $b "R(%d"}] [lmap b [lsearch -all -inline $bad noise*] {scan $b "noise at %d"}]
} -result {{-40 85} {-40 27 85}}

# --- corners: decks against spec/corners.tsv ---------------------------------------------------------------------
# the parts a library section is made of: fet, res and cap parameter files and the rescap pair, as file tails
proc section_parts {lib name} {
    set text [readf $lib]
    if {![regexp "\n\\.lib $name\n(.*?)\n\\.endl $name\n" $text -> body]} { return "" }
    set p {}
    regexp {parameters_fet_(\w+)\.spice} $body -> fet
    regexp {parameters_res_(\w+)\.spice} $body -> res
    regexp {parameters_cap_(\w+)\.spice} $body -> cap
    regexp {rescap/res_(\w+)__cap_(\w+)\.spice} $body -> rr cc
    return [list fet $fet res $res cap $cap rescap $rr/$cc]
}
# what a corners.tsv line means in the kit's file names
proc expected_parts {mos rc} {
    set word {t nom h high l low}
    set pair {t typical h high l low}
    lassign [split $rc ""] r c
    list fet $mos res [dict get $word $r] cap [dict get $word $c] rescap [dict get $pair $r]/[dict get $pair $c]
}
# a deck's corner lines: {section temp vdd library}
proc deck_corner {text} {
    regexp -line {^\.lib (\S+) (\S+)$} $text -> lib sec
    regexp -line {^\.temp (\S+)$} $text -> t
    set v [lindex [regexp -all -inline -line {^\.param vdd=(\S+)$} $text] end]
    return [list $sec $t $v $lib]
}
# the mismatches between the decks the runner writes for a set and the set's lines in spec/corners.tsv
proc corner_problems {set {plant {}}} {
    set bad {}
    foreach c [runner::corner_set $set] {
        set job [runner::prepare good_divider corner [dict get $c corner] temp [dict get $c temp] vdd [dict get $c vdd] \
                     netlist [file join $::work divider.spice]]
        set text [string map $plant [readf [dict get $job deck]]]
        lassign [deck_corner $text] sec t v lib
        set want [expected_parts [dict get $c mos] [dict get $c rc]]
        set got [section_parts $lib $sec]
        if {$got ne $want} { lappend bad "[dict get $c corner]: section $sec is {$got}, corners.tsv says {$want}" }
        if {$t != [dict get $c temp] || $v != [dict get $c vdd]} { lappend bad "[dict get $c corner]: deck at $t C $v V" }
    }
    return $bad
}
set ::env(BEAMTRIM_BENCHES) [file join $root tests cases benches.tsv]
set fh [open [file join $work divider.spice] w]
puts $fh "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.end"
close $fh

test corners-ci {the CI corners in the decks are corners.tsv's: section parts, temperature, supply} -body {
    corner_problems ci
} -result {}
test corners-ci-values {the CI set is the designer's: typical, cold slow with res/cap high, hot fast with res/cap low} -body {
    lmap c [runner::corner_set ci] { join [dict values [dict remove $c corner]] / }
} -result {tt/tt/27/1.80 ss/hh/-40/1.71 ff/ll/85/1.89}
test corners-other-sets {skew and mc decks match corners.tsv; the full set is the product of 5 MOS, 5 res/cap, 3 temperatures, 3 supplies} -body {
    set full [runner::corner_set full]
    list [corner_problems skew] [corner_problems mc] [llength $full] \
        [llength [lsort -unique [lmap c $full {join [dict values $c] /}]]] [lsort -unique [lmap c $full {dict get $c corner}]]
} -result {{} {} 225 225 {ff ff_hh ff_hl ff_lh ff_ll fs fs_hh fs_hl fs_lh fs_ll sf sf_hh sf_hl sf_lh sf_ll ss ss_hh ss_hl ss_lh ss_ll tt tt_hh tt_hl tt_lh tt_ll}}
test corners-full-sections {every section of the full set has the parts its name says} -body {
    set bad {}
    foreach c [lsort -unique [lmap c [runner::corner_set full] {list [dict get $c corner] [dict get $c mos] [dict get $c rc]}]] {
        lassign $c name mos rc
        foreach n [list $name ${name}_mm] {
            if {[section_parts [runner::model_lib $n] $n] ne [expected_parts $mos $rc]} { lappend bad $n }
        }
    }
    set bad
} -result {}
test corners-planted-deck {a deck at the MOS corner without its res/cap pair fails; so does a deck at another temperature} -body {
    set a [corner_problems ci {"ss_hh\n" "ss\n"}]
    set b [corner_problems ci {".temp -40" ".temp 27"}]
    list [llength $a] [string match "*ss_hh: section ss is*" $a] [llength $b]
} -result {1 1 1}
test corners-planted-section {a library section whose res/cap lines were not replaced fails} -body {
    set lib [runner::model_lib ss_hh]
    set bad [file join $::work bad.lib.spice]
    set t [readf $lib]
    regexp {\n\.lib ss_hh\n.*?\n\.endl ss_hh\n} $t sec
    set fh [open $bad w]; puts -nonewline $fh [string map [list $sec [string map {parameters_res_high parameters_res_nom} $sec]] $t]; close $fh
    list [section_parts $bad ss_hh] [expr {[section_parts $bad ss_hh] eq [expected_parts ss hh]}]
} -result {{fet ss res nom cap high rescap high/high} 0}
test corner-names {a corner that names no MOS or res/cap corner is refused} -body {
    lmap n {xx ss_xx ss_hh_mm hh tt_mm ss_hh_ll} { expr {[catch {models::corner_parts $n}] ? "refused" : "ok"} }
} -result {refused refused ok ok ok refused}

# --- every way a deck is made loads this library -------------------------------------------------------------------
# runner::deck serves the schematic and extracted views and the trim sessions (runner::prepare); CACE's templates are
# written by cace/gen.tcl. No source names the kit's library but the two that build on it.
test no-direct-kit-library {no project source loads the kit's combined library itself (only sim/models.tcl reads it, sim/runner.tcl checks it is there)} -body {
    set hits {}
    foreach f [exec find $root -path $root/build -prune -o -type f \( -name *.tcl -o -name *.sch -o -name *.py -o -name *.ngs -o -name *.spice -o -name *.yaml -o -name Makefile \) -print] {
        if {[string match */tests/test_models.tcl $f]} continue
        if {[string first sky130.lib.spice [readf $f]] >= 0} { lappend hits [string range $f [string length $root/] end] }
    }
    lsort $hits
} -result {sim/models.tcl sim/runner.tcl}
test cace-template-library {CACE's bench copies load the project library} -body {
    source [file join $root cace gen.tcl]
    cacegen::template current
    set t [readf [file join $cacegen::tdir current.sch]]
    regexp -line {^\.lib (\S+) (\S+)} $t -> lib sec
    set cond "CACE\\{corner\\}"
    list [expr {[string map [list $cond ss_hh] $lib] eq [runner::model_lib ss_hh]}] [expr {$sec eq $cond}]
} -result {1 1}
test runner-deck-library {a runner deck (schematic and extracted views, trim sessions) loads the project library at its corner} -body {
    set job [runner::prepare good_divider corner ss_hh temp -40 vdd 1.71 netlist [file join $::work divider.spice]]
    lassign [deck_corner [readf [dict get $job deck]]] sec - - lib
    list $sec [expr {$lib eq [runner::model_lib ss_hh]}]
} -result {ss_hh 1}

cleanupTests
