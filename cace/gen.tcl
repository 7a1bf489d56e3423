# CACE set-up of the channel (issue 9): writes
#   cace/channel.yaml                 the CACE datasheet, format 5.2 (committed; `tclsh cace/gen.tcl` rewrites it,
#                                     tests/test_cace.tcl checks the committed file is current)
#   build/cace/templates/*.sch        CACE bench copies of the project's xschem benches (generated, never edited)
#   build/cace/channel_ci.yaml        the CI form: gain, peaking and supply current at tt/27/1.80 only
#
# Why copies: CACE substitutes CACE{...} in a template schematic, netlists the DUT itself (channel.sym made
# primitive, the subcircuit from .include CACE{DUT_path}) and reads numbers from CACE{simpath}/CACE{filename}_CACE{N}.data,
# while our benches take corner, temperature and supply from the runner (__CORNER__ ...), source op_checked.ngs
# from their run folder and print RESULT lines. Each copy is the bench unchanged except: the runner placeholders
# become CACE conditions; .lib/.temp/.include/.param vdd lines go in front of the bench's .control; op_checked.ngs
# is sourced from the project; and after each RESULT line of the figure the raw numbers are appended to the
# data file (`echo ... >> data`, one row per case). The spec figure is computed from those rows by a script in
# cace/scripts/ (the same definitions as sim/derive*.tcl and sim/dac_linearity.tcl).
#
# CACE combines conditions as a product, while our CI corners are (corner, temp, vdd) triples: each parameter is
# therefore written once per corner of its spec row's corner set (gain_tt, gain_ss, ...), with single-valued
# conditions. Limits are the project limits of spec/channel_spec.tsv.
#   tclsh cace/gen.tcl [-check 1]   -check 1: exit 1 if cace/channel.yaml differs from what would be written
package require Tcl 8.6
source [file join [file dirname [info script]] .. sim runner.tcl]

namespace eval ::cacegen {
    variable root $::runner::root
    variable tdir [file join $root build cace templates]
    variable yaml [file join $root cace channel.yaml]
    variable data {CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data}
    # parameter -> bench file, anchor RESULT line (regexp), row appended after it, variables, script, results
    variable params {
        gain {
            bench xschem/benches/tb_charge_response.sch spec gain
            anchor {echo RESULT inj_q:leak$lk:rf$rf:q$k $&qq fC} row {$lk $rf $&qq $&amp}
            variables {leak rf charge amp} script gain.py results {gain gain_rf25k}
            display {Charge gain at the discriminator input} unit mV/fC
        }
        peaking {
            bench xschem/benches/tb_peaking_codes.sch spec peaking_error
            anchor {echo RESULT peaking_time:code$c $&tp ns} row {$c $&tp}
            variables {code peaking_time} script peaking.py results {peaking_error}
            display {Peaking time error against the code table} unit %
        }
        walk {
            bench xschem/benches/tb_time_walk.sch spec time_walk
            anchor {echo RESULT walk_delay:q$q $&dl ns} row {$q $&dl}
            variables {charge delay} script walk.py results {time_walk}
            display {Time walk 1.2 to 11 fC at a 1 fC threshold} unit ns
        }
        enc {
            bench xschem/benches/tb_enc_noise.sch spec enc
            anchor {echo RESULT enc_case:$tag $&enc e-} row {$lk $rf $c $&enc}
            variables {leak rf code enc_case} script enc.py results {enc}
            display {Equivalent noise charge, 5 pF, 2 uA, codes 4 and 5} unit e-
        }
        current {
            bench xschem/benches/tb_supply_op.sch spec supply_current
            anchor {echo RESULT supply_current $&isup mA} row {$&isup}
            variables {supply_current_ma} script current.py results {supply_current}
            display {Supply current per channel} unit mA
        }
        dnl {
            bench xschem/benches/tb_dac_linearity.sch spec dac_dnl
            anchor {echo RESULT dac_iout:ta_$&code $&ita A $&run} row {$&code $&ita $&itb $&ig}
            variables {code i_ta i_tb i_g} script dnl.py results {dac_dnl}
            display {Threshold DAC DNL (two trim DACs and the global DAC)} unit LSB
        }
        threshold_mc {
            bench views/tb_threshold.sch spec {}
            anchor {echo RESULT thr_vtrip $&vtrip mV} row {$bt_d00 $&vtrip}
            variables {rest_level trip_level} script threshold_mc.py results {threshold_offset_sigma threshold_offset_mean}
            display {Untrimmed threshold offset (rest level - trip level), mismatch Monte Carlo} unit mV
        }
    }
    # Monte Carlo iterations of threshold_mc per corner (each one ngspice process with the transistor channel)
    variable mc_iterations 10
}

proc ::cacegen::readf {f} { set fh [open $f r]; set t [read $fh]; close $fh; return $t }
proc ::cacegen::writef {f t} { file mkdir [file dirname $f]; set fh [open $f w]; puts -nonewline $fh $t; close $fh }

# --- templates -------------------------------------------------------------------------------------------------
proc ::cacegen::template {name} {
    variable params
    variable root
    variable tdir
    variable data
    set p [dict get $params $name]
    set src [file join $root [dict get $p bench]]
    set text [readf $src]
    set anchor [dict get $p anchor]
    if {[string first $anchor $text] < 0} { error "cace/gen.tcl: [file tail $src] has no line '$anchor' (the bench changed: update cace/gen.tcl)" }
    set text [string map [list $anchor "$anchor\necho [dict get $p row] >> $data"] $text]
    # runner placeholders -> CACE conditions
    set text [string map {__CORNER__ CACE\\{corner\\} __TEMP__ CACE\\{temperature\\} __VDD__ CACE\\{vdd\\}
        __SEED__ CACE\\{seed=1\\} __RUNS__ 1 __FULL__ 0 __VIEW__ CACE\\{netlist_source\\}} $text]
    set text [string map {"source op_checked.ngs" "source CACE\\{root\\}/sim/op_checked.ngs"} $text]
    if {$name eq "threshold_mc"} {
        # the mismatch draw of this iteration; only the rest level and the trip level (no static code sweep)
        # (the draw made while the netlist loads is not seeded: setseed, then reset draws again from the seed)
        set text [string map {".control\n" ".control\nsetseed CACE\\{iterations\\}\nreset\n"} $text]
        if {![regsub {\* static:.*?\nend\n} $text "" text]} { error "cace/gen.tcl: no static sweep block in tb_threshold.sch" }
        set text [string map {"echo RESULT thr_d:ap:k0 $&d00 mV" "echo RESULT thr_d:ap:k0 $&d00 mV\nset bt_d00 = $&d00"} $text]
    }
    # models, temperature, DUT and supply in front of the bench's .control (the last .param vdd wins)
    # the project's model library (sim/models.tcl: the kit's sections, res/cap corners combined, xhigh_po restored)
    set head ".lib [file dirname [runner::model_lib tt]]/CACE\\{corner\\}.lib.spice CACE\\{corner\\}\n.temp CACE\\{temperature\\}\n.include CACE\\{DUT_path\\}\n.param vdd=CACE\\{vdd\\}\n.control\n"
    set i [string first ".control\n" $text]
    if {$i < 0} { error "cace/gen.tcl: no .control in [file tail $src]" }
    set text "[string range $text 0 [expr {$i - 1}]]$head[string range $text [expr {$i + 9}] end]"
    writef [file join $tdir $name.sch] $text
}

proc ::cacegen::templates {} {
    variable params
    variable root
    variable tdir
    file mkdir $tdir
    dict for {name p} $params { template $name }
    runner::spiceinit [file dirname $tdir] spiceinit
    # blocks a bench instantiates besides the DUT (the DAC bench: dac8), found through the templates path
    foreach f {dac8.sym dac8.sch} { file copy -force [file join $root xschem $f] $tdir }
}

# --- yaml --------------------------------------------------------------------------------------------------------
proc ::cacegen::spec_row {id} {
    variable root
    foreach r [runner::read_tsv [file join $root spec channel_spec.tsv]] { if {[dict get $r id] eq $id} { return $r } }
    error "no spec row $id"
}

proc ::cacegen::limits {id} {
    set r [spec_row $id]
    set out ""
    foreach {k yk} {limit_min minimum limit_max maximum} {
        if {[dict get $r $k] ne ""} { append out "        $yk:\n          value: [dict get $r $k]\n" } else { append out "        $yk:\n          value: any\n" }
    }
    return $out
}

proc ::cacegen::corners {set} {
    set out {}
    foreach s [split $set +] { lappend out {*}[runner::corner_set $s] }
    return $out
}

proc ::cacegen::param_yaml {name c {ci 0}} {
    variable params
    variable mc_iterations
    set p [dict get $params $name]
    set cn [dict get $c corner]; set t [dict get $c temp]; set v [dict get $c vdd]
    set mc [expr {$name eq "threshold_mc"}]
    set lib [expr {$mc ? "${cn}_mm" : $cn}]
    set y "  ${name}_$cn:\n    display: '[dict get $p display] ($lib/$t/$v)'\n    unit: '[dict get $p unit]'\n    spec:\n"
    foreach r [dict get $p results] {
        append y "      $r:\n"
        if {$r eq [dict get $p spec]} { append y [limits $r] } else { append y "        typical:\n          value: any\n" }
    }
    set vars [join [dict get $p variables] ", "]
    # CACE copies the kit's spinit unless told: ours adds one thread a ngspice run (runner::spiceinit). CACE opens
    # the path from its working folder, the project root (paths: root)
    append y "    tool:\n      ngspice:\n        template: $name.sch\n        spiceinit_path: build/cace/spiceinit\n        format: ascii\n        suffix: .data\n        variables: \[$vars\]\n"
    if {[dict get $p script] ne ""} {
        set sv [lmap r [dict get $p results] {expr {$r in [dict get $p variables] ? [continue] : $r}}]
        append y "        script: [dict get $p script]\n        script_variables: \[[join $sv {, }]\]\n"
    }
    if {$mc} { append y "        collate: iterations\n" }
    append y "    conditions:\n      corner:\n        typical: $lib\n      temperature:\n        typical: $t\n      vdd:\n        typical: $v\n"
    if {$mc} { append y "      iterations:\n        minimum: 1\n        maximum: $mc_iterations\n        step: linear\n        stepsize: 1\n" }
    return $y
}

proc ::cacegen::yaml {{form full}} {
    variable params
    set y "# CACE datasheet of the Beam-Trim channel (format 5.2). Written by cace/gen.tcl from spec/channel_spec.tsv and
# spec/corners.tsv; do not edit by hand. Templates: build/cace/templates (bench copies written by cace/gen.tcl).
name: channel
description: FBCM23 fast-timing detector channel ported to SKY130 (preamp, booster, 3-bit filter, discriminator)
PDK: sky130A
cace_format: 5.2
authorship:
  designer: Beam-Trim project
  creation_date: 2026-12-16
  license: see the repository
paths:
  root: ..
  schematic: xschem
  magic: build/layout_channel
  layout: build/cace/layout
  netlist: build/cace/netlist
  templates: build/cace/templates
  scripts: cace/scripts
  runs: build/cace/runs
  documentation: build/cace/doc
pins:
"
    foreach {n d t desc} {
        IN inout signal {Detector input (virtual ground of the preamp)}
        CAL input signal {Calibration: steps through the 52 fF injection capacitor}
        IREF input signal {Bias reference current, 10 uA into the pin}
        RF25 input digital {Feedback setting: high = 25 kOhm, low = 50 kOhm}
        S0 input digital {Filter code bit 0}
        S1 input digital {Filter code bit 1}
        S2 input digital {Filter code bit 2}
        AP inout signal {Booster output +, threshold DAC current input}
        AN inout signal {Booster output -, threshold DAC current input}
        DOUT output digital {Discriminator output}
        VDD inout power {Supply 1.8 V}
        VSS inout ground {Ground}} {
        append y "  $n:\n    description: '$desc'\n    direction: $d\n    type: $t\n"
        if {$n eq "VDD"} { append y "    Vmin: 1.71\n    Vmax: 1.89\n" }
    }
    append y "default_conditions:
  corner:
    display: Corner
    description: Process corner, MOS and res/cap (section of the model library sim/models.tcl writes from the kit)
    typical: tt
  temperature:
    display: Temperature
    description: Ambient temperature
    unit: °C
    typical: 27
  vdd:
    display: Vdd
    description: Supply
    unit: V
    typical: 1.8
parameters:
"
    if {$form eq "ci"} {
        set tt [dict create corner tt temp 27 vdd 1.80]
        foreach name {gain peaking current} { append y [param_yaml $name $tt] }
        return $y
    }
    dict for {name p} $params {
        set set [expr {[dict get $p spec] eq "" ? "ci" : [dict get [spec_row [dict get $p spec]] corners]}]
        foreach c [corners $set] { append y [param_yaml $name $c] }
    }
    # physical checks on the generated layout (make layout): CACE's own tools
    append y "  drc_magic:
    display: 'DRC errors, Magic drc(full)'
    spec:
      drc_errors:
        maximum:
          value: 0
    tool:
      magic_drc:
        args: \['-rcfile', '\$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc'\]
  drc_klayout:
    display: 'DRC errors, KLayout full deck (feol, beol, offgrid)'
    spec:
      drc_errors:
        maximum:
          value: 0
    tool:
      klayout_drc:
        args: \['-rd', 'feol=true', '-rd', 'beol=true', '-rd', 'offgrid=true'\]
  lvs:
    display: 'LVS against the schematic (netgen)'
    spec:
      lvs_errors:
        maximum:
          value: 0
    tool:
      netgen_lvs
"
    return $y
}

proc ::cacegen::main {argv} {
    variable yaml
    variable root
    set o [dict create -check 0]
    foreach {k v} $argv { dict set o $k $v }
    templates
    set y [yaml full]
    writef [file join $root build cace channel_ci.yaml] [string map {"root: .." "root: ../.."} [yaml ci]]
    if {[dict get $o -check]} {
        if {![file exists $yaml] || [readf $yaml] ne $y} { puts stderr "cace/gen.tcl: cace/channel.yaml is not current (run tclsh cace/gen.tcl)"; exit 1 }
    } else {
        writef $yaml $y
    }
    puts "cace: templates in build/cace/templates, datasheet cace/channel.yaml, CI form build/cace/channel_ci.yaml"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {cacegen::main $::argv} msg]} { puts stderr $msg; exit 1 }
}
