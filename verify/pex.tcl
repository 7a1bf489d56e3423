#!/usr/bin/env tclsh
# verify/pex.tcl ?CELL ...?: parasitic extraction with Magic of the generated layouts (issue 7).
#   channel: build/layout_channel/channel.mag (layout/channel.tcl; BT_LAYOUT_DIR overrides)
#   dac8:    build/layout/dac8.mag (layout/dac8.tcl)
# For each cell two flat netlists in build/pex/ (doc/extraction.md):
#   CELL.c.spice   C only: extract all, ext2spice hierarchy off, cthresh 0, junction areas distributed (-d)
#   CELL.rc.spice  R+C: flatten, extract all, ext2sim, extresist (tolerance 10), ext2spice extresist on
# Each kind runs in its own Magic process (the xhigh_po bug in ../shared/notes/toolchain-facts.md).
# The top subckt is named CELL with the ports in the order of xschem/CELL.sym, so it replaces the schematic
# subckt of the same name in any bench (sim/runner.tcl, view extracted). Every device stays its own instance
# (ext2spice merge none): a finger is one kit instance, so the *_mm corners draw its mismatch by itself.
# The device audit (build/pex/CELL.KIND.audit.tsv) compares the extracted devices with the xschem netlist:
# per model and L, the number of nf=1 fingers and the summed W (MOS); count and L (xhigh_po); W, L (MIM);
# no extracted device may carry nf, m or mult above 1.
# Prints "pex CELL KIND ok: N devices, N R, N C" per netlist, or "pex CELL FAIL: <reason>"; exit 0 / 1.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout lib.tcl]

namespace eval pex {
    variable root $::root
    variable out [file join $::root build pex]
    variable dropped [dict create]   ;# {netA netB} -> fF of MIM plate capacitance counted again as wiring (c)
}

proc pex::fail {cell msg} { return -code error -errorcode PEX "pex $cell FAIL: $msg" }

proc pex::layout_dir {cell} {
    variable root
    if {$cell eq "dac8"} { return [file join $root build layout] }
    if {[info exists ::env(BT_LAYOUT_DIR)]} { return [file normalize $::env(BT_LAYOUT_DIR)] }
    return [file join $root build layout_channel]
}

# pin names of xschem/CELL.sym in the order xschem writes them in the subckt line (the order of the B boxes)
proc pex::symbol_pins {cell} {
    variable root
    set f [file join $root xschem $cell.sym]
    if {![file exists $f]} { fail $cell "no symbol $f" }
    set fh [open $f]; set txt [read $fh]; close $fh
    set pins {}
    foreach line [split $txt \n] {
        if {[regexp {^B 5 .*\{.*\mname=(\S+)} $line -> p]} { lappend pins [string trimright $p \}] }
    }
    if {![llength $pins]} { fail $cell "no pins in $f" }
    return $pins
}

# SPICE text -> logical lines (continuations joined)
proc pex::lines {file} {
    set fh [open $file]; set txt [read $fh]; close $fh
    set out {}
    foreach l [split $txt \n] {
        if {[string match "+*" $l] && [llength $out]} {
            lset out end "[lindex $out end] [string range $l 1 end]"
        } else { lappend out $l }
    }
    return $out
}

# a kit device line (X... pins model k=v ...) -> {model pins params}; "" if not a kit device
proc pex::device {line} {
    set toks [regexp -all -inline {\S+} $line]
    set i [lsearch -regexp $toks {^sky130_fd_pr__}]
    if {$i < 0} { return "" }
    set p {}
    foreach t [lrange $toks $i+1 end] {
        if {[regexp {^([^=]+)=(.*)$} $t -> k v]} { dict set p [string tolower $k] [string trim $v '] }
    }
    return [list [lindex $toks $i] [lrange $toks 1 $i-1] $p]
}

proc pex::num {p k def} {
    if {![dict exists $p $k]} { return $def }
    set v [dict get $p $k]
    if {![string is double -strict $v]} { error "parameter $k=$v is not a number" }
    return $v
}

# add one device to an audit dict: key -> {count sumW}
proc pex::tally {dv model p fingers mult} {
    upvar $dv d
    if {[string match *fet* $model]} {
        set key "$model L=[format %g [num $p l 0]]"
        set w [expr {[num $p w 0] * $mult}]
        set n [expr {$fingers * $mult}]
    } elseif {[string match *res* $model]} {
        set key "$model L=[format %g [num $p l 0]]"; set w 0; set n $mult
    } else {
        set key "$model W=[format %g [num $p w 0]] L=[format %g [num $p l 0]]"; set w 0
        set n [expr {$mult * [num $p mf 1]}]
    }
    if {![dict exists $d $key]} { dict set d $key {0 0} }
    lassign [dict get $d $key] c s
    dict set d $key [list [expr {$c + $n}] [expr {$s + $w}]]
}

# schematic devices of CELL (xschem netlist, subckts expanded), as an audit dict
proc pex::schematic_devices {cell} {
    variable root
    variable out
    set net [bt::xschem_netlist $root $cell [file join $out $cell sch]]
    set subs [dict create]
    set cur ""
    foreach l [lines $net] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $l -> cur]} { dict set subs $cur {}; continue }
        if {[regexp -nocase {^\.ends} $l]} { set cur ""; continue }
        if {$cur ne "" && [regexp -nocase {^x} $l]} { dict lappend subs $cur $l }
    }
    if {![dict exists $subs $cell]} { error "xschem netlist of $cell has no .subckt $cell" }
    set d [dict create]
    walk d $subs $cell 1
    return $d
}
proc pex::walk {dv subs name mult} {
    upvar $dv d
    foreach l [dict get $subs $name] {
        set dev [device $l]
        if {$dev ne ""} {
            lassign $dev model pins p
            set m [expr {$mult * [num $p m 1] * [num $p mult 1]}]
            tally d $model $p [num $p nf 1] $m
            continue
        }
        set toks [regexp -all -inline {\S+} $l]
        set sub [lindex [lsearch -all -inline -not -regexp $toks {=}] end]
        if {![dict exists $subs $sub]} { error "subckt $sub used in $name is not in the netlist" }
        walk d $subs $sub $mult
    }
}

# Magic: one process per kind. Returns the raw netlist file.
proc pex::magic_extract {cell kind} {
    variable out
    set lay [layout_dir $cell]
    set dir [file join $out $cell $kind]
    file delete -force $dir
    file mkdir $dir
    set raw [file join $dir $cell.raw.spice]
    set s "cd $dir\naddpath $lay\nload $cell\n"
    append s "ext2spice default\next2spice format ngspice\next2spice cthresh 0\next2spice rthresh 0\n"
    append s "ext2spice subcircuits top on\next2spice merge none\n"
    if {$kind eq "c"} {
        # hierarchical: every finger stays an instance of its kit cell under the use id the generator gave it
        append s "select top cell\nextract path $dir\nextract all\next2spice hierarchy on\next2spice -d -o $raw $cell\n"
    } else {
        # extresist works on a flat cell only; the flat C-only netlist of the same cell is written first
        # (same node names) for pex::reconcile
        append s "flatten ${cell}_flat\nload ${cell}_flat\nselect top cell\nextract path $dir\nextract all\n"
        append s "ext2spice hierarchy off\next2spice -d -o [file join $dir $cell.flatc.spice] ${cell}_flat\n"
        append s "ext2sim labels on\next2sim\nextresist tolerance 10\nextresist all\n"
        append s "ext2spice extresist on\next2spice -d -o $raw ${cell}_flat\n"
    }
    set log [bt::magic_run $s [file join $dir extract.tcl]]
    set fh [open [file join $dir extract.log] w]; puts $fh $log; close $fh
    if {![file exists $raw]} { fail $cell "$kind extraction wrote no netlist (see [file join $dir extract.log])" }
    return $raw
}

# capacitance value of a SPICE C line's value field, in fF
proc pex::cap_ff {v} {
    array set mul {f 1.0 p 1e3 n 1e6 u 1e9 a 1e-3}
    if {[regexp -nocase {^([-+0-9.eE]+)([fpnua]?)$} $v -> x u]} {
        set u [string tolower $u]
        return [expr {$u eq "" ? $x * 1e15 : $x * $mul($u)}]
    }
    error "capacitance '$v' not understood"
}
# the net a node of the R network belongs to (IN.t3 -> IN, a_1_2.n0 -> a_1_2, a_1_2# -> a_1_2)
proc pex::family {node} {
    regsub {\.[tn][0-9]+$} $node {} n
    return [string trimright $n #]
}
# C lines -> dict {netA netB} -> summed fF (nets sorted)
proc pex::cap_pairs {lines} {
    set d [dict create]
    foreach l $lines {
        if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $l -> a b v]} continue
        set k [lsort [list [family $a] [family $b]]]
        dict set d $k [expr {([dict exists $d $k] ? [dict get $d $k] : 0) + [cap_ff $v]}]
    }
    return $d
}

# Magic's extresist moves every coupling capacitance of a resistance-extracted net to the substrate on both
# of its nets and keeps the coupling capacitor as well (RTimothyEdwards/magic#550): the R+C netlist holds
# about 40 % more capacitance than the C-only one. The R network is kept; the capacitance between each pair
# of nets is set to the C-only extraction's, spread over the R+C capacitors of that pair in the proportions
# extresist gave them (a pair extresist lost is put back between the two nets' first nodes).
proc pex::reconcile {cell body cpairs} {
    set rpairs [cap_pairs $body]
    set node [dict create]
    foreach l $body {
        if {[regexp {^[RCX]\S*\s+(.*)$} $l -> rest]} {
            foreach t [regexp -all -inline {\S+} $rest] {
                if {[string match *=* $t] || [string match sky130_* $t]} break
                set f [family $t]
                if {![dict exists $node $f]} { dict set node $f $t }
            }
        }
    }
    set out {}
    foreach l $body {
        if {[regexp {^(C\S*)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$} $l -> name a b v rest]} {
            set k [lsort [list [family $a] [family $b]]]
            if {[lindex $k 0] eq [lindex $k 1]} { lappend out $l; continue }
            set want [expr {[dict exists $cpairs $k] ? [dict get $cpairs $k] : 0.0}]
            set have [dict get $rpairs $k]
            if {$want <= 0 || $have <= 0} continue
            lappend out [format "%s %s %s %.6gf" $name $a $b [expr {[cap_ff $v] * $want / $have}]]
            continue
        }
        if {[regexp -nocase {^\.ends} $l]} {
            set i 0
            dict for {k want} $cpairs {
                if {[dict exists $rpairs $k] && [dict get $rpairs $k] > 0} continue
                if {$want <= 0 || [lindex $k 0] eq [lindex $k 1]} continue
                foreach f $k {
                    if {![dict exists $node $f]} { fail $cell "rc netlist has no node of net $f (C-only has it)" }
                }
                lappend out [format "Cpex%d %s %s %.6gf" [incr i] [dict get $node [lindex $k 0]] [dict get $node [lindex $k 1]] $want]
            }
        }
        lappend out $l
    }
    # check: every pair of nets now holds the C-only capacitance
    set now [cap_pairs $out]
    dict for {k want} $cpairs {
        if {[lindex $k 0] eq [lindex $k 1] || $want <= 0} continue
        set got [expr {[dict exists $now $k] ? [dict get $now $k] : 0}]
        if {abs($got - $want) > 1e-4 * max(1.0, $want)} { fail $cell "rc capacitance $k is $got fF, C-only $want fF" }
    }
    return $out
}

# --- C-only: hierarchical extraction regrouped into the schematic's instances ------------------------------
# The benches probe devices and nets inside the channel by their schematic names (op_checked.ngs takes
# v(xch.pout); the ENC bench @m.xch.xpre.xm1...; the DAC bench v(xta.vcas)). So the C-only netlist keeps the
# schematic's hierarchy: one subckt per schematic cell (channel and its blocks; dac8), and in each, the fingers
# the generator drew for schematic device D (use ids D_fN, or D_N_ for D[N]) become one kit instance D with
# W = sum of the fingers, nf = their number, ad/as/pd/ps summed, after checking they are parallel, and with
# W, L and nf equal to the schematic's. Nets are named by the schematic, through the terminals of the devices
# and subckt instances; parasitic capacitors of kit cells and helper cells (preamp_m1, dac8_array) are moved
# up into the schematic cell that holds them. Devices with no schematic counterpart (dac8 dummies) stay one
# instance each.

# SPICE file -> dict name -> {ports {...} lines {...}}
proc pex::subckts {lines} {
    set d [dict create]
    set cur ""
    foreach l $lines {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $l -> cur ports]} {
            dict set d $cur [dict create ports [regexp -all -inline {\S+} $ports] lines {}]
            continue
        }
        if {[regexp -nocase {^\.ends} $l]} { set cur ""; continue }
        if {$cur ne "" && [regexp {^[XCR]} $l]} { dict with d $cur { lappend lines $l } }
    }
    return $d
}

proc pex::stripx {id} { return [expr {[string match {[Xx]*} $id] ? [string range $id 1 end] : $id}] }

# schematic name of a generator instance id: XM1_f3 -> XM1, XMS1_13_ -> XMS1[13]
proc pex::sch_name {owner} {
    regsub {_f[0-9]+$} $owner {} n
    regsub {_([0-9]+)_$} $n {[\1]} n
    # layout/dac8.tcl names the ring of dummy units dummyN; the schematic's are XMDUM[N] (all alike, tied to VSS)
    regsub {^dummy([0-9]+)$} $n {XMDUM[\1]} n
    return $n
}

# flatten extracted subckt SUB (local nets mapped by MAP) into the elements of a schematic cell
proc pex::expand {subs sub map prefix owner schcells elv depth} {
    upvar $elv el
    foreach l [dict get $subs $sub lines] {
        set toks [regexp -all -inline {\S+} $l]
        set m [lmap t $toks {expr {[dict exists $map $t] ? [dict get $map $t] : "$prefix$t"}}]
        if {[string match C* $l]} {
            dict lappend el cap [list [lindex $m 1] [lindex $m 2] [cap_ff [lindex $toks 3]] $depth]
            continue
        }
        if {[string match R* $l]} { error "unexpected resistor in C-only netlist: $l" }
        set dev [expr {[dict exists $subs [lindex $toks end]] ? "" : [device $l]}]
        if {$dev ne ""} {
            lassign $dev model pins p
            set n [llength $pins]
            set o [expr {$depth == 0 ? [stripx [lindex $toks 0]] : $owner}]
            dict lappend el dev [list $o $model [lrange $m 1 $n] $p]
            continue
        }
        set callee [lindex $toks end]
        set conns [lrange $m 1 end-1]
        if {$callee in $schcells} {
            dict lappend el inst [list [stripx [lindex $toks 0]] $callee $conns]
            continue
        }
        if {![dict exists $subs $callee]} { error "subckt $callee not in the extracted netlist" }
        set ports [dict get $subs $callee ports]
        if {[llength $ports] != [llength $conns]} { error "instance [lindex $toks 0] of $callee: [llength $conns] connections, [llength $ports] ports" }
        set cmap [dict create]
        foreach pt $ports c $conns { dict set cmap $pt $c }
        set id [stripx [lindex $toks 0]]
        expand $subs $callee $cmap "$prefix$id/" $id $schcells el [expr {$depth + 1}]
    }
}

# schematic (xschem) netlist -> dict cell -> {ports devs {name model pins params} insts {name sub conns}}
proc pex::sch_cells {net} {
    set d [dict create]
    set cur ""
    foreach l [lines $net] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $l -> cur ports]} {
            dict set d $cur [dict create ports [regexp -all -inline {\S+} $ports] devs {} insts {}]
            continue
        }
        if {[regexp -nocase {^\.ends} $l]} { set cur ""; continue }
        if {$cur eq "" || ![regexp -nocase {^x} $l]} continue
        set toks [regexp -all -inline {\S+} $l]
        set dev [device $l]
        if {$dev ne ""} {
            lassign $dev model pins p
            dict with d $cur { lappend devs [list [lindex $toks 0] $model $pins $p] }
        } else {
            set plain [lsearch -all -inline -not -regexp $toks {=}]
            dict with d $cur { lappend insts [list [lindex $toks 0] [lindex $plain end] [lrange $plain 1 end-1]] }
        }
    }
    return $d
}

proc pex::fmtnum {v} { return [format %.6g $v] }

# one schematic cell: elements of the extracted cell -> {subckt-lines devcount} ; raises on any difference
proc pex::hier_cell {cell scell subs sch schcells prefix cinfo} {
    set el [dict create dev {} cap {} inst {}]
    set ports [dict get $subs $scell ports]
    set map [dict create]
    foreach pt $ports { dict set map $pt $pt }
    expand $subs $scell $map "" "" $schcells el 0
    set S [dict get $sch $scell]
    set sdevs [dict create]
    foreach d [dict get $S devs] { dict set sdevs [lindex $d 0] $d }
    # group fingers
    set groups [dict create]
    set order {}
    foreach d [dict get $el dev] {
        lassign $d owner model pins p
        set name [sch_name $owner]
        if {![dict exists $sdevs $name]} { set name "pex_$owner" }
        if {![dict exists $groups $name]} { lappend order $name }
        dict lappend groups $name $d
    }
    set out {}
    set emap [dict create]  ;# extracted net -> schematic net
    set pend {}             ;# {extd exts schd schs}: orientation decided later
    set audit {}
    set ndev 0
    foreach name $order {
        set fs [dict get $groups $name]
        lassign [lindex $fs 0] o model pins p
        set isfet [string match *fet* $model]
        set w 0.0; set ad 0.0; set as 0.0; set pd 0.0; set ps 0.0
        foreach f $fs {
            lassign $f fo fm fpins fp
            if {$fm ne $model || [num $fp l 0] != [num $p l 0] || [llength $fpins] != [llength $pins]} {
                error "$scell/$name: fingers of different model or L"
            }
            if {$isfet} {
                lassign $pins d0 g0 s0 b0
                lassign $fpins d g s b
                if {$g ne $g0 || $b ne $b0} { error "$scell/$name: finger $fo not parallel (gate $g/$g0, body $b/$b0)" }
                if {$d eq $d0 && $s eq $s0} {
                    set fad [num $fp ad 0]; set fas [num $fp as 0]; set fpd [num $fp pd 0]; set fps [num $fp ps 0]
                } elseif {$d eq $s0 && $s eq $d0} {
                    set fad [num $fp as 0]; set fas [num $fp ad 0]; set fpd [num $fp ps 0]; set fps [num $fp pd 0]
                } else { error "$scell/$name: finger $fo not parallel (drain/source $d $s, first finger $d0 $s0)" }
                set w [expr {$w + [num $fp w 0]}]
                set ad [expr {$ad + $fad}]; set as [expr {$as + $fas}]; set pd [expr {$pd + $fpd}]; set ps [expr {$ps + $fps}]
                foreach k {nf m mult} { if {[num $fp $k 1] != 1} { error "$scell/$name: extracted finger with $k>1" } }
            } elseif {[llength $fs] > 1} { error "$scell/$name: [llength $fs] extracted resistors/capacitors for one schematic device" }
        }
        set nf [llength $fs]
        if {$isfet} {
            set par "w=[fmtnum $w] l=[fmtnum [num $p l 0]] nf=$nf ad=[fmtnum $ad] as=[fmtnum $as] pd=[fmtnum $pd] ps=[fmtnum $ps]"
        } else {
            set par [join [lmap k [dict keys $p] {expr {"$k=[dict get $p $k]"}}]]
        }
        lappend out [list $name $pins $model $par]
        incr ndev
        # against the schematic device
        if {[dict exists $sdevs $name]} {
            lassign [dict get $sdevs $name] sn smodel spins sp
            set sw [expr {[num $sp w 0] * [num $sp m 1] * [num $sp mult 1]}]
            set snf [expr {$isfet ? [num $sp nf 1] * [num $sp m 1] * [num $sp mult 1] : 1}]
            set ok [expr {$smodel eq $model && [num $sp l 0] == [num $p l 0] && $nf == $snf
                          && (!$isfet || abs($sw - $w) <= 1e-6 * max(1.0, $sw))
                          && (![string match *cap* $model] || [num $sp w 0] == [num $p w 0])}]
            lappend audit [list $scell $name $smodel W=[fmtnum $sw] L=[num $sp l 0] nf=$snf $model W=[fmtnum $w] L=[num $p l 0] nf=$nf [expr {$ok ? "ok" : "DIFF"}]]
            if {!$ok} { error "$scell/$name: extracted $model W=$w L=[num $p l 0] nf=$nf, schematic $smodel W=$sw L=[num $sp l 0] nf=$snf" }
            dict unset sdevs $name
            # net correspondence
            if {$isfet} {
                lassign $pins d g s b; lassign $spins sd sg ss sb
                lappend pend [list [list $g $sg] [list $b $sb]] [list $d $s $sd $ss]
            } else {
                set pl {}
                foreach e $pins x $spins { lappend pl [list $e $x] }
                lappend pend $pl
            }
        } else {
            lappend audit [list $scell $name - - - - $model W=[fmtnum $w] L=[num $p l 0] nf=$nf "layout only"]
        }
    }
    if {[dict size $sdevs]} { error "$scell: schematic devices not found in the layout: [lrange [dict keys $sdevs] 0 5]" }
    # subckt instances
    set sinsts [dict create]
    foreach i [dict get $S insts] { dict set sinsts [string tolower [lindex $i 0]] $i }
    set iout {}
    foreach i [dict get $el inst] {
        lassign $i id callee conns
        if {![dict exists $sinsts [string tolower $id]]} { error "$scell: instance $id ($callee) not in the schematic" }
        lassign [dict get $sinsts [string tolower $id]] sid ssub sconns
        if {$ssub ne $callee} { error "$scell/$id: layout $callee, schematic $ssub" }
        set eports [dict get $subs $callee ports]
        set sports [dict get $sch $callee ports]
        lassign [dict get $cinfo $callee] pmap cports
        # the callee's emitted ports: its schematic ports, then layout-only ports (by the callee's net names)
        set pl {}
        set byname [dict create]
        foreach ep $eports c $conns {
            set x [dict get $pmap $ep]
            if {[dict exists $byname $x]} {
                if {[dict get $byname $x] ne $c} { error "$scell/$id: net $x of $callee is layout nets [dict get $byname $x] and $c here" }
            } else { dict set byname $x $c }
        }
        set ordered {}
        foreach cp $cports {
            if {![dict exists $byname $cp]} { error "$scell/$id: port $cp of $callee is not connected in the layout" }
            lappend ordered [dict get $byname $cp]
        }
        foreach sp $sports sc $sconns { lappend pl [list [dict get $byname $sp] $sc] }
        lappend pend $pl
        lappend iout [list $sid $ordered $callee]
        dict unset sinsts [string tolower $id]
    }
    if {[dict size $sinsts]} { error "$scell: schematic instances not in the layout: [dict keys $sinsts]" }
    # net map: pairs first, then drain/source pairs whose orientation a known net decides
    set rev [dict create]
    proc ::pex::bind {emv revv e x where} {
        upvar $emv em $revv rv
        if {[dict exists $em $e] && [dict get $em $e] ne $x} { error "$where: layout net $e is schematic nets [dict get $em $e] and $x (short?)" }
        if {[dict exists $rv $x] && [dict get $rv $x] ne $e} { error "$where: schematic net $x is layout nets [dict get $rv $x] and $e (open?)" }
        dict set em $e $x; dict set rv $x $e
    }
    set ds {}
    foreach pl $pend {
        if {[llength $pl] == 4 && [llength [lindex $pl 0]] == 1} { lappend ds $pl; continue }
        foreach pr $pl { bind emap rev [lindex $pr 0] [lindex $pr 1] $scell }
    }
    while {[llength $ds]} {
        set left {}
        set progress 0
        foreach q $ds {
            lassign $q d s sd ss
            set straight [expr {([dict exists $emap $d] && [dict get $emap $d] eq $sd) || ([dict exists $emap $s] && [dict get $emap $s] eq $ss)}]
            set swapped [expr {([dict exists $emap $d] && [dict get $emap $d] eq $ss) || ([dict exists $emap $s] && [dict get $emap $s] eq $sd)}]
            if {$straight && !$swapped} { bind emap rev $d $sd $scell; bind emap rev $s $ss $scell; set progress 1 } \
            elseif {$swapped && !$straight} { bind emap rev $d $ss $scell; bind emap rev $s $sd $scell; set progress 1 } \
            elseif {$straight && $swapped} { bind emap rev $d $sd $scell; bind emap rev $s $ss $scell; set progress 1 } \
            else { lappend left $q }
        }
        if {!$progress && [llength $left]} {
            lassign [lindex $left 0] d s sd ss
            bind emap rev $d $sd $scell; bind emap rev $s $ss $scell
            set left [lrange $left 1 end]
        }
        set ds $left
    }
    # labelled layout ports carry their schematic port's name
    foreach pt $ports {
        set sp [lsearch -exact -inline -nocase [dict get $S ports] $pt]
        if {$sp eq ""} continue
        bind emap rev $pt $sp $scell
    }
    # every schematic net found
    set nets {}
    foreach d [dict get $S devs] { lappend nets {*}[lindex $d 2] }
    foreach i [dict get $S insts] { lappend nets {*}[lindex $i 2] }
    foreach x [lsort -unique $nets] {
        if {[lsearch -exact [dict values $emap] $x] < 0} { error "$scell: schematic net $x not found in the layout" }
    }
    set nm [lambda {e} { upvar emap emap; expr {[dict exists $emap $e] ? [dict get $emap $e] : "pex_[string map {/ _ # {}} $e]"} }]
    # lines
    set pmap [dict create]
    set cports [dict get $S ports]
    foreach pt $ports {
        set x [apply $nm $pt]
        dict set pmap $pt $x
        if {$x ni $cports} {
            if {$scell eq $cell} { error "$scell: layout port $pt is not a port of xschem/$cell.sym" }
            lappend cports $x
        }
    }
    set lines [list ".subckt [expr {$scell eq $cell ? $cell : "${prefix}$scell"}] [join $cports]"]
    foreach d $out {
        lassign $d name pins model par
        lappend lines "$name [join [lmap e $pins {apply $nm $e}]] $model $par"
    }
    foreach i $iout {
        lassign $i sid conns callee
        lappend lines "$sid [join [lmap e $conns {apply $nm $e}]] ${prefix}$callee"
    }
    # Magic (sky130A tech) counts the MIM plates again as wiring capacitance when the capacitor's terminals are
    # routed in the cell above the kit cell (met4 over the capm/met3 stack): C between the two terminal nets of
    # a MIM at the level above its kit cell is dropped (it is the MIM itself, about its area x 2 fF/um^2); the
    # kit cell's own fringe stays. The amount goes to the log and to pex::dropped.
    set mimkeys {}
    foreach d $out {
        lassign $d name pins model par
        if {[string match *cap_mim* $model]} { lappend mimkeys [lsort [lmap e [lrange $pins 0 1] {apply $nm $e}]] }
    }
    set cp [dict create]
    foreach c [dict get $el cap] {
        lassign $c a b v depth
        set k [lsort [list [apply $nm $a] [apply $nm $b]]]
        if {[lindex $k 0] eq [lindex $k 1] || $v == 0} continue
        if {$depth == 0 && $k in $mimkeys} {
            variable dropped
            dict set dropped $k [expr {([dict exists $dropped $k] ? [dict get $dropped $k] : 0) + $v}]
            continue
        }
        dict set cp $k [expr {([dict exists $cp $k] ? [dict get $cp $k] : 0) + $v}]
    }
    set i 0
    dict for {k v} $cp { lappend lines "C[incr i] [lindex $k 0] [lindex $k 1] [fmtnum $v]f" }
    lappend lines ".ends"
    return [list $lines $ndev $audit [dict size $cp] $pmap $cports]
}
proc pex::lambda {args body} { return [list $args $body] }

# the C-only netlist without its capacitors against the schematic by netgen: the regrouping kept the circuit
# (devices, connections, W/L/nf). Extra subckt pins (nets the cell above couples to) are allowed; a mismatch,
# property error or changed top-level pin list is not.
proc pex::netgen_check {cell f} {
    variable out
    set dir [file join $out $cell lvs]
    file mkdir $dir
    set t [join [lsearch -all -inline -not -regexp [lines $f] {^C}] \n]
    regsub -all "${cell}__" $t "" t
    set fh [open [file join $dir $cell.c_nocap.spice] w]; puts $fh $t; close $fh
    set log [file join $dir netgen.log]
    file delete $log
    catch {exec netgen -batch lvs "[file join $dir $cell.c_nocap.spice] $cell" "[file join $out $cell sch $cell.spice] $cell" \
               [file join [bt::pdk] sky130A libs.tech netgen sky130A_setup.tcl] $log > [file join $dir netgen.out] 2>@1}
    if {![file exists $log]} { fail $cell "c: netgen wrote no report" }
    set fh [open $log]; set txt [read $fh]; close $fh
    if {![regexp {Final result: Circuits match uniquely\.} $txt]} { fail $cell "c: netgen: the regrouped netlist does not match the schematic (see $log)" }
    if {[regexp {Property errors were found} $txt]} { fail $cell "c: netgen: property errors (see $log)" }
}

# hierarchical raw netlist -> build/pex/CELL.c.spice; returns {file tally ncap}
proc pex::hier {cell raw} {
    variable out
    variable root
    set sch [sch_cells [file join $out $cell sch $cell.spice]]
    set subs [subckts [lines $raw]]
    if {![dict exists $subs $cell]} { fail $cell "c netlist has no .subckt $cell" }
    # schematic cells: the cell and the schematic subckts under it
    set schcells [list $cell]
    for {set i 0} {$i < [llength $schcells]} {incr i} {
        foreach x [dict get $sch [lindex $schcells $i] insts] {
            if {[lindex $x 1] ni $schcells} { lappend schcells [lindex $x 1] }
        }
    }
    foreach c $schcells {
        if {![dict exists $subs $c]} { fail $cell "schematic cell $c has no layout cell in the extraction" }
    }
    set pins [symbol_pins $cell]
    if {[string tolower [dict get $sch $cell ports]] ne [string tolower $pins]} { fail $cell "xschem netlist ports differ from xschem/$cell.sym" }
    set body {}; set audit {}; set ncap 0
    set tally [dict create]
    set cinfo [dict create]
    foreach c [lreverse $schcells] {
        if {[catch {hier_cell $cell $c $subs $sch $schcells "${cell}__" $cinfo} r]} { fail $cell "c: $r" }
        lassign $r lines n a nc pmap cports
        dict set cinfo $c [list $pmap $cports]
        lappend body {*}$lines ""
        lappend audit {*}$a
        incr ncap $nc
    }
    # finger totals, as for rc
    foreach l $body {
        set dev [device $l]
        if {$dev eq "" } continue
        lassign $dev model ps p
        if {[string match *fet* $model]} {
            tally tally $model [dict replace $p w [expr {[num $p w 0]}]] [num $p nf 1] 1
        } else { tally tally $model $p 1 1 }
    }
    set body [drop_floating $body]
    # every schematic cell is used the number of times the schematic uses it; totals hold for one instance each
    set f [file join $out $cell.c.spice]
    set fh [open $f w]
    puts $fh "* Beam-Trim extracted netlist of $cell (c: C only, hierarchical), verify/pex.tcl from [layout_dir $cell]/$cell.mag"
    puts $fh "* ports in the order of xschem/$cell.sym; each schematic device one kit instance (its fingers summed: W, nf, ad/as/pd/ps)"
    puts $fh "* [llength $::pex::dropped_floating] capacitor(s) to nodes nothing else touches dropped: [join [lmap x $::pex::dropped_floating {lindex $x 0}] { }]"
    puts $fh [join $body \n]
    close $fh
    set fh [open [file join $out $cell.c.devices.tsv] w]
    puts $fh "cell\tdevice\tsch_model\tsch_w\tsch_l\tsch_nf\text_model\text_w\text_l\text_nf\tverdict"
    foreach a $audit { puts $fh [join $a \t] }
    close $fh
    return [list $f $tally $ncap]
}

# Capacitors to a node that no device, port or instance touches (a wiring piece held only by capacitors, e.g. an
# unconnected li shape) are dropped: such a node has no DC path, and the trim bench's Newton op stopped at one with a
# singular matrix (xch.pex_xdisc_li_2614_12331, whose only element was -1.99 fF to VSS). Per subckt block.
proc pex::drop_floating {body} {
    variable dropped_floating {}
    set out {}; set block {}
    foreach l [concat $body [list ""]] {
        if {[regexp -nocase {^\.subckt\s} $l]} { set block [list $l]; continue }
        if {[llength $block] && ![regexp -nocase {^\.ends} $l]} { lappend block $l; continue }
        if {![llength $block]} { lappend out $l; continue }
        lappend block $l
        set used [dict create 0 1]
        foreach t [lrange [regexp -all -inline {\S+} [lindex $block 0]] 2 end] { dict set used $t 1 }
        foreach b $block {
            if {[regexp {^[XxMm]} $b]} { foreach t [lrange [regexp -all -inline {\S+} $b] 1 end] { if {![string match *=* $t]} { dict set used $t 1 } } }
            if {[regexp {^[Rr]\S*\s+(\S+)\s+(\S+)} $b -> a c]} { dict set used $a 1; dict set used $c 1 }
        }
        foreach b $block {
            if {[regexp {^[Cc]\S*\s+(\S+)\s+(\S+)\s} $b -> a c] && !([dict exists $used $a] && [dict exists $used $c])} {
                lappend dropped_floating $b; continue
            }
            lappend out $b
        }
        set block {}
    }
    return [lrange $out 0 end-1]
}

# raw Magic netlist -> build/pex/CELL.KIND.spice: subckt named CELL, ports in symbol order, no zero caps;
# returns {file audit nR nC}
proc pex::finish {cell kind raw top} {
    variable out
    set pins [symbol_pins $cell]
    set body {}
    set found 0
    set nr 0; set nc 0
    set d [dict create]
    set bad {}
    foreach l [lines $raw] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $l -> name ports]} {
            if {$name ne $top} { fail $cell "$kind netlist holds another subckt $name (not flat)" }
            set ports [regexp -all -inline {\S+} $ports]
            set miss {}; set extra {}
            foreach p $pins { if {$p ni $ports} { lappend miss $p } }
            foreach p $ports { if {$p ni $pins} { lappend extra $p } }
            if {[llength $miss] || [llength $extra]} {
                fail $cell "$kind ports differ from xschem/$cell.sym: missing {$miss} extra {$extra}"
            }
            lappend body ".subckt $cell [join $pins]"
            set found 1
            continue
        }
        if {[regexp {^C\S*\s+\S+\s+\S+\s+(\S+)} $l -> v]} {
            if {[regexp {^0+(\.0*)?[a-zA-Z]*$} $v]} continue
            incr nc
        }
        if {[regexp {^R\S*\s} $l]} { incr nr }
        if {[regexp {^X} $l]} {
            set dev [device $l]
            if {$dev eq ""} { fail $cell "$kind netlist: not a kit device: [string range $l 0 80]" }
            lassign $dev model ps p
            foreach k {nf m mult} {
                if {[dict exists $p $k] && [dict get $p $k] != 1} { lappend bad "[lindex $l 0] $k=[dict get $p $k]" }
            }
            tally d $model $p 1 1
        }
        lappend body $l
    }
    if {!$found} { fail $cell "$kind netlist has no .subckt $top" }
    if {[llength $bad]} { fail $cell "$kind netlist: merged devices (one mismatch draw for several): [lrange $bad 0 4]" }
    set craw [expr {$kind eq "rc" ? [cap_pairs $body] : {}}]
    if {$kind eq "rc"} {
        set cf [file join $out $cell rc $cell.flatc.spice]
        if {![file exists $cf]} { fail $cell "rc: Magic wrote no flat C-only netlist $cf" }
        # the same MIM plate capacitance, found by the C-only run, comes off the flat pair too
        variable dropped
        set cpairs [cap_pairs [lines $cf]]
        dict for {k v} $dropped {
            if {[dict exists $cpairs $k]} { dict set cpairs $k [expr {max(0.0, [dict get $cpairs $k] - $v)}] }
        }
        set body [reconcile $cell $body $cpairs]
        set nc [llength [lsearch -all -regexp $body {^C}]]
    }
    set f [file join $out $cell.$kind.spice]
    set fh [open $f w]
    puts $fh "* Beam-Trim extracted netlist of $cell ($kind), verify/pex.tcl from [layout_dir $cell]/$cell.mag"
    puts $fh "* ports in the order of xschem/$cell.sym; every device its own instance"
    if {$kind eq "rc"} {
        set tot 0.0; dict for {k v} $craw { set tot [expr {$tot + $v}] }
        puts $fh [format "* capacitances set per pair of nets to the C-only extraction's (extresist gave %.4g pF in all, magic#550)" [expr {$tot / 1e3}]]
    }
    puts $fh [join $body \n]
    close $fh
    return [list $f $d $nr $nc]
}

# extracted devices against the schematic's; writes the audit table, raises on a difference
proc pex::audit {cell kind ext sch} {
    variable out
    set f [file join $out $cell.$kind.audit.tsv]
    set fh [open $f w]
    puts $fh "device\tsch_fingers\text_fingers\tsch_sum_w\text_sum_w\tverdict"
    set diffs {}
    foreach key [lsort -unique [concat [dict keys $sch] [dict keys $ext]]] {
        lassign [expr {[dict exists $sch $key] ? [dict get $sch $key] : {0 0}}] sn sw
        lassign [expr {[dict exists $ext $key] ? [dict get $ext $key] : {0 0}}] en ew
        set ok [expr {$sn == $en && abs($sw - $ew) <= 1e-6 * max(1.0, abs($sw))}]
        puts $fh [join [list $key $sn $en [format %g $sw] [format %g $ew] [expr {$ok ? "ok" : "DIFF"}]] \t]
        if {!$ok} { lappend diffs "$key: schematic $sn fingers W $sw, extracted $en W $ew" }
    }
    close $fh
    if {[llength $diffs]} { fail $cell "$kind devices differ from the schematic: [join [lrange $diffs 0 2] {; }] (see $f)" }
}

proc pex::run {cell} {
    variable out
    set lay [layout_dir $cell]
    if {![file exists [file join $lay $cell.mag]]} { fail $cell "no layout [file join $lay $cell.mag] (make layout)" }
    if {[catch {schematic_devices $cell} sch]} { fail $cell "schematic netlist: $sch" }
    foreach kind {c rc} {
        set f [file join $out $cell.$kind.spice]
        file delete -force $f
        set t0 [clock milliseconds]
        set raw [magic_extract $cell $kind]
        if {$kind eq "c"} {
            variable dropped
            set dropped [dict create]
            lassign [hier $cell $raw] f ext nc
            if {[catch {netgen_check $cell $f} msg]} { file delete -force $f; return -code error $msg }
            set nr 0
            dict for {k v} $dropped { puts [format "pex %s c: %.2f fF between %s and %s dropped (MIM plates counted again as wiring)" $cell $v {*}$k] }
        } else {
            lassign [finish $cell $kind $raw ${cell}_flat] f ext nr nc
        }
        if {[catch {audit $cell $kind $ext $sch} msg]} {
            file delete -force $f
            return -code error $msg
        }
        set n 0; set ni 0
        dict for {k v} $ext { incr n [lindex $v 0] }
        foreach l [lines $f] { if {[device $l] ne ""} { incr ni } }
        puts [format "pex %s %s ok: %d instances (%d fingers), %d R, %d C (%.1f s) -> %s" $cell $kind $ni $n $nr $nc \
                  [expr {([clock milliseconds] - $t0) / 1000.0}] [file tail $f]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set cells [expr {[llength $argv] ? $argv : {channel dac8}}]
    file mkdir $pex::out
    set rc 0
    foreach cell $cells {
        if {$cell ni {channel dac8}} { puts "pex $cell FAIL: unknown cell (channel, dac8)"; set rc 1; continue }
        if {[catch {pex::run $cell} msg]} { puts $msg; set rc 1 }
    }
    exit $rc
}
