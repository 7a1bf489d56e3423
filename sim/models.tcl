# The model library every Beam-Trim deck loads: the kit's own combined library, with two things ngspice 45 gets
# wrong put right, written at run time from the kit's files (nothing retyped) into build/models:
#
# 1. Behavioural resistor bodies get their temperature coefficient and thermal noise back. A kit resistor whose value
#    depends on node voltages (res_xhigh_po's voltage coefficient, res_iso_pw's) becomes a behavioural element in
#    ngspice: the tc1/tc2 of its .model card are dropped and it is noiseless in .noise (toolchain-facts.md). Each
#    such body R = F(v) is rewritten as a linear resistor of its zero-bias value R0 (same model card, so ngspice
#    applies tc1/tc2 and 4kT/R noise) in parallel with a noiseless current v*(1/F(v) - 1/R0) scaled by the same
#    temperature factor: the DC and AC behaviour are the kit's, the temperature law and noise the model card's.
# 2. Corners combine MOS and resistor/capacitor: the kit's tt/ss/ff/sf/fs sections keep res/cap typical and its
#    hh/ll/hl/lh sections keep MOS typical. Section <mos>_<rc> (e.g. ss_hh) is the kit's <mos> section with its
#    resistor/capacitor lines taken from the kit's <rc> section; _mm twins likewise. Every include points at the kit's
#    file where it lies.
#
#   models::lib_file C     -> the file of corner C's section (the library written if missing or stale); decks use
#                             ".lib FILE C"
#   models::corner_parts C -> {mos M rc RC mm 0|1} for a corner name; models::corner_name M RC ?MM? the reverse
package require Tcl 8.6
package provide beamtrim::models 1.0

namespace eval ::models {
    variable here [file dirname [file normalize [info script]]]
    variable mos_corners {tt ss ff sf fs}
    variable rc_corners {tt hh ll hl lh}
    # the kit's library lines that carry the resistor/capacitor corner
    variable rc_patterns {{parameters_res_\w+\.spice} {parameters_cap_\w+\.spice} {rescap/res_\w+__cap_\w+\.spice}}
}

proc ::models::kit_dir {} {
    set root [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne "" ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set pdk [expr {[info exists ::env(PDK)] && $::env(PDK) ne "" ? $::env(PDK) : "sky130A"}]
    return [file join $root $pdk libs.tech combined]
}
proc ::models::kit_lib {} { file join [kit_dir] sky130.lib.spice }
proc ::models::readf {f} { set fh [open $f r]; set t [read $fh]; close $fh; return $t }

# --- corner names ------------------------------------------------------------------------------------------------

# tt, ss_hh, ff_ll_mm, hh (the kit's own: tt MOS), mc -> {mos rc mm}
proc ::models::corner_parts {name} {
    variable mos_corners
    variable rc_corners
    set mm [regsub {_mm$} $name "" base]
    if {$base eq "mc" && !$mm} { return {mos mc rc tt mm 0} }
    if {$base in $rc_corners && $base ne "tt"} { return [list mos tt rc $base mm $mm] }
    lassign [split $base _] m rc
    if {$rc eq ""} { set rc tt }
    if {$m ni $mos_corners || $rc ni $rc_corners || [llength [split $base _]] > 2} {
        error "unknown corner '$name': <mos>\[_<rc>\]\[_mm\] with mos in {$mos_corners}, rc in {$rc_corners}"
    }
    return [list mos $m rc $rc mm $mm]
}

# the section name of a combination: ss + hh -> ss_hh; tt + hh -> tt_hh; any + tt -> the MOS corner's own
proc ::models::corner_name {mos rc {mm 0}} {
    set n [expr {$rc eq "tt" ? $mos : "${mos}_$rc"}]
    if {$mm} { append n _mm }
    corner_parts $n
    return $n
}

# every section the library holds
proc ::models::corners {} {
    variable mos_corners
    variable rc_corners
    set out {mc}
    foreach m $mos_corners {
        foreach rc $rc_corners { foreach mm {0 1} { lappend out [corner_name $m $rc $mm] } }
    }
    foreach rc {hh ll hl lh} { lappend out $rc ${rc}_mm }
    return $out
}

# --- the kit's library, read -------------------------------------------------------------------------------------

# dict section -> list of lines between ".lib NAME" and ".endl", comments and blank lines dropped
proc ::models::kit_sections {} {
    set out {}
    set cur ""
    foreach l [split [readf [kit_lib]] \n] {
        set t [string trim $l]
        if {$t eq "" || [string match "\\**" $t]} continue
        if {[regexp -nocase {^\.lib\s+(\S+)$} $t -> name]} { set cur $name; dict set out $cur {}; continue }
        if {[regexp -nocase {^\.endl} $t]} { set cur ""; continue }
        if {$cur ne ""} { dict lappend out $cur $t }
    }
    return $out
}

# one section of the generated library: the kit's lines, includes made absolute, the resistor models replaced
proc ::models::section_lines {sections name restored} {
    variable rc_patterns
    set p [corner_parts $name]
    set mos [dict get $p mos]
    set base [expr {$mos eq "mc" ? "mc" : $mos}]
    if {[dict get $p mm]} { append base _mm }
    # the kit's hh etc. are themselves sections; tt_hh is the same thing
    if {$mos eq "tt" && [dict get $p rc] ne "tt"} { set base [dict get $p rc][expr {[dict get $p mm] ? "_mm" : ""}] }
    if {![dict exists $sections $base]} { error "the kit's library has no section $base" }
    set lines [dict get $sections $base]
    set rc [dict get $p rc]
    if {$rc ne "tt" && $mos ne "tt"} {
        # the resistor/capacitor lines of the kit's rc section, in place of the MOS section's
        set from [dict get $sections $rc]
        foreach pat $rc_patterns {
            set mine [lsearch -all -regexp $lines $pat]
            set theirs [lsearch -all -inline -regexp $from $pat]
            if {![llength $mine] || [llength $mine] != [llength $theirs]} {
                error "section $base and $rc of the kit differ in their lines matching $pat: the kit changed"
            }
            foreach i $mine t $theirs { lset lines $i $t }
        }
    }
    set dir [kit_dir]
    set out {}
    foreach l $lines {
        if {[regexp -nocase {^\.include\s+"?([^"[:space:]]+)"?} $l -> f]} {
            if {[file tail $f] eq "models_resistors.spice"} {
                set l ".include $restored"
            } else {
                set l ".include [file join $dir $f]"
            }
        }
        lappend out $l
    }
    return $out
}

# --- behavioural resistor bodies, restored -------------------------------------------------------------------------

# The temperature factor of a .model card "NAME r ... tc1 = A tc2 = B tnom = T" as an expression of temper ("" if the
# card has no tc1)
proc ::models::tc_factor {block model} {
    set text [regsub -all {\n\+} $block " "]
    if {![regexp -nocase -line "^\\.model\\s+$model\\s+r\\M(.*)\$" $text -> card]} { return "" }
    set v {}
    foreach k {tc1 tc2 tnom tref} {
        if {[regexp -nocase "\\m$k\\s*=\\s*(\\{\[^\}\]*\\}|\\S+)" $card -> x]} { dict set v $k [string trim $x "{}"] }
    }
    if {![dict exists $v tc1]} { return "" }
    set t0 [expr {[dict exists $v tnom] ? [dict get $v tnom] : ([dict exists $v tref] ? [dict get $v tref] : 27)}]
    set tc2 [expr {[dict exists $v tc2] ? [dict get $v tc2] : 0}]
    return [list [dict get $v tc1] $tc2 $t0]
}

# the value expression with every node voltage at zero: the body's zero-bias resistance
proc ::models::zero_bias {expr} { regsub -all -nocase {\mv\([^()]*\)} $expr 0 }

# one subckt block (text from .subckt to .ends): every resistor whose value reads node voltages, restored.
# Returns {text restored-names}.
proc ::models::restore_block {block} {
    # instance lines with their continuations joined
    set lines {}
    foreach l [split $block \n] {
        if {[string match "+*" $l] && [llength $lines] && [regexp -nocase {^r} [lindex $lines end]]} {
            lset lines end "[lindex $lines end] [string range $l 1 end]"
        } else {
            lappend lines $l
        }
    }
    set out {}
    set done {}
    foreach l $lines {
        if {![regexp -nocase {^(r\S*)\s+(\S+)\s+(\S+)\s+(?:(\w+)\s+)?r\s*=\s*\{(.*)\}\s*(.*)$} $l -> name n1 n2 model expr rest]
            || ![regexp -nocase {\mv\(} $expr]} {
            lappend out $l
            continue
        }
        # the temperature law: the model card's, or one written into the expression (1+A*(temper-T)+B*(temper-T)*(temper-T))
        set tc {}
        if {$model ne ""} { set tc [tc_factor $block $model] }
        set inline {\(1\+(\w+)\*\(temper-(\w+)\)\+(\w+)\*\(temper-\2\)\*\(temper-\2\)\)}
        set card $model
        if {[regexp $inline $expr whole a t b]} {
            set tc [list $a $b $t]
            set card bt_${name}_tc
        }
        if {$tc eq ""} { error "resistor $name reads node voltages but has no temperature law this script knows" }
        lassign $tc tc1 tc2 t0
        set tcf "(1+($tc1)*(temper-($t0))+($tc2)*(temper-($t0))*(temper-($t0)))"
        if {$card eq $model} {
            # the law is the card's, which ngspice drops for the behavioural body
            set r0 [zero_bias $expr]
            set full "($expr)*$tcf"
        } else {
            # the law was inside the expression: the linear part carries it as a card of its own
            set r0 [zero_bias [regsub $inline $expr 1]]
            set full "($expr)"
            lappend out ".model $card r tc1 = {$tc1} tc2 = {$tc2} tnom = {$t0}"
        }
        lappend out "* beam-trim: $name restored: linear zero-bias part (tc1/tc2, thermal noise) + noiseless voltage part"
        lappend out "$name $n1 $n2 $card r = {$r0}"
        lappend out "b${name}_v $n1 $n2 i = {v($n1,$n2)*(1/($full) - 1/(($r0)*$tcf))} $rest"
        lappend done $name
    }
    return [list [join $out \n] $done]
}

# the kit's models_resistors.spice with every behavioural body restored. Returns {text {subckt names ...}}.
proc ::models::restore_resistors {text} {
    set out {}
    set names {}
    set block {}
    foreach l [split $text \n] {
        if {![llength $block] && ![regexp -nocase {^\.subckt\s} $l]} { lappend out $l; continue }
        lappend block $l
        if {![regexp -nocase {^\.ends} $l]} continue
        lassign [restore_block [join $block \n]] new done
        if {[llength $done]} { lappend names [lindex [regexp -inline -nocase {^\.subckt\s+(\S+)} [lindex $block 0]] 1] }
        lappend out $new
        set block {}
    }
    return [list [join $out \n] $names]
}

# --- the library file ------------------------------------------------------------------------------------------------

proc ::models::dir {} {
    set root [file normalize [file join $::models::here ..]]
    return [file join $root build models]
}

proc ::models::write_atomic {f text} {
    file mkdir [file dirname $f]
    set tmp $f.[pid]
    set fh [open $tmp w]; puts -nonewline $fh $text; close $fh
    file rename -force $tmp $f
}

# The library: a folder with one file per section (build/models/<variant>/<corner>.lib.spice, each holding that one
# section), written when missing or older than the kit's files or this script. One file a section because ngspice
# reads every section's includes of a .lib file: a deck at one corner of a 52-section file took 78 s where the same
# section alone took 3.6 s (the kit's own 20-section file: 10 s).
proc ::models::library {} {
    variable here
    set lib [file join [dir] sky130_beamtrim]
    set stamp [file join $lib .written]
    set res [file join [kit_dir] continuous models_resistors.spice]
    set newest 0
    foreach f [list [kit_lib] $res [file join $here models.tcl]] { set newest [expr {max($newest, [file mtime $f])}] }
    if {[file exists $stamp] && [file mtime $stamp] >= $newest} { return $lib }
    file mkdir $lib
    lassign [restore_resistors [readf $res]] rtext names
    set rfile [file join $lib models_resistors_restored.spice]
    write_atomic $rfile "* beam-trim: the kit's $res with behavioural bodies restored (sim/models.tcl): [join $names {, }]\n$rtext"
    set sections [kit_sections]
    foreach c [corners] {
        set text "* beam-trim model library section $c, written by sim/models.tcl from [kit_lib]\n"
        append text "* resistor bodies restored: [join $names {, }]\n"
        append text ".lib $c\n[join [section_lines $sections $c $rfile] \n]\n.endl $c\n"
        write_atomic [file join $lib $c.lib.spice] $text
    }
    write_atomic $stamp "[clock seconds]\n"
    return $lib
}

# the file that holds one corner's section: decks say ".lib [models::lib_file C] C"
proc ::models::lib_file {corner} {
    corner_parts $corner
    file join [library] $corner.lib.spice
}
