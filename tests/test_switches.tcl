# No switch in the product exists only for tests (issue 27): a planted bug is an edit a test applies to a copy of the
# design (tests/plant.tcl, verify/faults.tcl), never an environment variable, script option, ngspice variable or bench
# parameter that a test sets to break or loosen the product. The scan reads the product folders and lists every
#   env       environment variable read (Tcl env(NAME), Python os.environ / getenv)
#   option    command-line option a product script parses from argv (its option dict, switch or "-x" in argv)
#   ngspice   ngspice variable a deck tests for presence ($?name), i.e. one that may be set from outside
#   param     bench parameter that a test passes to the runner (-param name=value)
# and holds each to a use outside tests/: set or passed by a product file other than the one that reads it (Makefile,
# .ci/run, sim/, layout/, verify/, views/, cace/, xschem/, analysis/), or listed with its use in README.md's table
# "Options and environment variables". A name that only tests set or pass, or that nothing uses, fails; so does a
# README entry that names nothing the product reads. Each kind is shown caught on a planted copy.
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests plant.tcl]

namespace eval ::switches {
    variable product {sim layout verify views cace xschem analysis}
    # names the runtime or the kit define, not the project
    variable outside {HOME PATH PDK PDK_ROOT OMP_NUM_THREADS CI}
}

# the text without its comment lines (Tcl, Python, make, shell: #; ngspice and xschem code: *), so that a name in a
# comment is neither a read nor a use
proc ::switches::code {f} {
    join [lmap ln [split [faults::readfile $f] \n] { expr {[regexp {^\s*[#*]} $ln] ? [continue] : $ln} }] \n
}

# every product file (relative paths), and the files outside tests/ that may use a switch
proc ::switches::files {root} {
    variable product
    set out {}
    foreach d $product {
        set stack [list [file join $root $d]]
        while {[llength $stack]} {
            set stack [lassign $stack dir]
            foreach f [lsort [glob -nocomplain -directory $dir *]] {
                if {[file isdirectory $f]} { lappend stack $f; continue }
                if {[file extension $f] in {.tcl .py .ngs .sch .spice .tsv .yaml .sym .va}} { lappend out [string range $f [string length $root]+1 end] }
            }
        }
    }
    return $out
}

# {kind name file} for every switch the product reads
proc ::switches::harvest {root} {
    variable outside
    set out {}
    foreach f [files $root] {
        set t [code [file join $root $f]]
        foreach {- n} [regexp -all -inline {env\((\w+)\)} $t] { lappend out [list env $n $f] }
        foreach {- n} [regexp -all -inline {os\.environ(?:\.get\(|\[)['"](\w+)} $t] { lappend out [list env $n $f] }
        foreach {- n} [regexp -all -inline {getenv\(['"](\w+)} $t] { lappend out [list env $n $f] }
        foreach {- n} [regexp -all -inline {\$\?(\w+)} $t] { lappend out [list ngspice $n $f] }
        if {[file extension $f] eq ".tcl" && [regexp {argv} $t]} {
            set j [string map [list "\\\n" " "] $t]
            foreach ln [split $j \n] {
                if {[regexp {dict create\s+(-[a-z].*)$} $ln -> rest]} {
                    foreach {- k} [regexp -all -inline {(?:^|\s)(-[a-z][a-z_]*)(?=\s)} "$rest "] { lappend out [list option $k $f] }
                }
                if {[regexp {switch -- \$k } $ln]} {
                    foreach {- k} [regexp -all -inline {(-[a-z][a-z_]*) \{} $ln] { lappend out [list option $k $f] }
                }
                foreach {- k} [regexp -all -inline {"(-[a-z][a-z_]*)"\s+in\s+\$(?:::)?argv} $ln] { lappend out [list option $k $f] }
                foreach {- k} [regexp -all -inline {argv[^\n]*\s(?:eq|ne)\s+"(-[a-z][a-z_]*)"} $ln] { lappend out [list option $k $f] }
            }
        }
    }
    # bench parameters a test passes to the runner
    foreach tf [lsort [glob -directory [file join $root tests] *.tcl]] {
        foreach {- ps} [regexp -all -inline {\-param\s+([^\s\]"]+)} [code $tf]] {
            foreach kv [split $ps ,] { if {[regexp {^(\w+)=} $kv -> n]} { lappend out [list param $n tests/[file tail $tf]] } }
        }
    }
    set out [lsort -unique $out]
    return [lmap x $out { expr {[lindex $x 1] in $outside ? [continue] : $x} }]
}

# README.md's table of options: list of names as written there ("NAME" or "script -opt")
proc ::switches::documented {root} {
    set t [faults::readfile [file join $root README.md]]
    if {![regexp {## Options and environment variables\n(.*?)(\n## |$)} $t -> sec]} { error "README.md has no section 'Options and environment variables'" }
    set out {}
    # a row names one switch, or a script and several of its options: `sim/trim.tcl -merge -reuse`
    foreach {- n} [regexp -all -line -inline {^\| `([^`]+)` \|} $sec] {
        set w [split $n]
        if {[llength $w] > 2 && [string match *.tcl [lindex $w 0]]} {
            foreach o [lrange $w 1 end] { lappend out "[lindex $w 0] $o" }
        } else { lappend out $n }
    }
    if {![llength $out]} { error "README.md's options table lists nothing" }
    return $out
}

# the non-test files that may use a switch: product files, Makefile, .ci/run
proc ::switches::users {root} {
    set out {}
    foreach f [concat [files $root] {Makefile .ci/run}] {
        if {[file exists [file join $root $f]]} { lappend out $f [code [file join $root $f]] }
    }
    return $out
}

# is switch {kind name file} used outside tests? (README listing aside)
proc ::switches::used {sw users} {
    lassign $sw kind n where
    set q [regsub -all {[][\\.*+?(){}^$|]} $n {\\&}]
    foreach {f t} $users {
        switch -- $kind {
            env {
                # set: Tcl set ::env(N), a shell or make assignment N=..., Python os.environ["N"] = ...
                if {[regexp "(^|\[\\s\\\[;\])set\\s+(::)?env\\(${q}\\)|(^|\[^\\w\])${q}=|environ\\\[\['\"\]${q}\['\"\]\\\]\\s*=" $t]} { return 1 }
            }
            option {
                # the script passing the option to a child of itself (a worker): [list ... -opt ...]
                if {$f eq $where} {
                    foreach ln [split [string map [list "\\\n" " "] $t] \n] {
                        if {[regexp {(^|[\s\[]|\x7b)(list|lappend|foreach k|exec)\s} $ln] && [regexp "\[\\s\{\]${q}(\[\\s\}\]|\$)" $ln]} { return 1 }
                    }
                    continue
                }
                set s [regsub -all {[][\\.*+?(){}^$|]} [file tail $where] {\\&}]
                foreach ln [split [string map [list "\\\n" " "] $t] \n] {
                    if {[regexp $s $ln] && [regexp "(^|\\s)${q}(\\s|\$)" $ln]} { return 1 }
                }
            }
            ngspice {
                # a product deck or script that sets it; in the reading deck itself, set again after the default it
                # gets when absent (state kept across sources of the deck, not a switch)
                if {$f eq $where} {
                    if {[regexp -all -line "(^|\\s)set\\s+${q}\\s*=" $t] >= 2} { return 1 }
                    continue
                }
                if {[regexp "(^|\\s)(set|let)\\s+${q}\\s*=" $t]} { return 1 }
            }
            param {
                if {[regexp "(^|\[^\\w\])${q}=" $t] && [regexp {^(sim|cace|Makefile|\.ci)} $f] && ![string match *.sch $f]} { return 1 }
            }
        }
    }
    return 0
}

# the verdict: list of problems, "" when every switch has a use outside tests and every README entry is read
proc ::switches::problems {root} {
    set docs [documented $root]
    set users [users $root]
    set probs {}
    set names {}
    foreach sw [harvest $root] {
        lassign $sw kind n f
        set key [expr {$kind eq "option" ? "$f $n" : $n}]
        lappend names $key
        if {$key in $docs} continue
        if {[used $sw $users]} continue
        lappend probs "$kind `$key` ($f): no use outside tests"
    }
    foreach d $docs { if {$d ni $names} { lappend probs "README lists `$d`, which the product does not read" } }
    return [lsort -unique $probs]
}

set tmp [file join $root build test_switches]
file delete -force $tmp
file mkdir $tmp

test product-clean {every environment variable, option, ngspice variable and bench parameter the product reads has a use
    outside tests} -body {
    switches::problems $root
} -result {}

test harvest-finds-kinds {the scan sees each kind in the product (a scan that finds nothing proves nothing)} -body {
    set kinds {}
    foreach sw [switches::harvest $root] { lappend kinds [lindex $sw 0] }
    lmap k {env ngspice option} { expr {$k in $kinds} }
} -result {1 1 1}

# one planted copy holds one switch of each kind, each read by the product and set only by a test
set copy [plant::copy [file join $tmp copy]]
file mkdir [file join $copy .ci]
file copy [file join $root README.md] [file join $copy README.md]
file copy [file join $root .ci run] [file join $copy .ci run]
# the fault runner's copy leaves cace/ out; the scan reads it
file copy [file join $root cace] [file join $copy cace]
file mkdir [file join $copy tests]
plant::apply $copy tests/cases/plant_switches.patch

test planted-switches {a copy with a switch of each kind that only a test sets: each is named, and none of those a
    product file sets (the product's own findings, held by product-clean, set aside)} -body {
    set base [switches::problems $root]
    lmap p [switches::problems $copy] { expr {$p in $base ? [continue] : $p} }
} -result [list {env `BT_PLANTED_ENV` (sim/planted.tcl): no use outside tests} \
               {ngspice `opc_planted` (sim/planted.ngs): no use outside tests} \
               {option `sim/planted.tcl -planted` (sim/planted.tcl): no use outside tests} \
               {param `NOISE_PLANTED` (tests/test_planted.tcl): no use outside tests}]

test planted-readme-stale {a README entry that names nothing the product reads is named} -body {
    set fh [open [file join $copy README.md] a]; puts $fh ""; close $fh
    set t [faults::readfile [file join $copy README.md]]
    regsub {(## Options and environment variables\n[^\n]*\n[^\n]*\n[^\n]*\n)} $t "\\1| `BT_NOT_READ` | nothing | planted |\n" t
    set fh [open [file join $copy README.md] w]; puts -nonewline $fh $t; close $fh
    lsearch -inline -all [switches::problems $copy] *BT_NOT_READ*
} -result {{README lists `BT_NOT_READ`, which the product does not read}}

test readme-table-missing {no options table in README.md: the scan cannot judge and errors} -body {
    set c2 [file join $tmp noreadme]
    file mkdir $c2
    set fh [open [file join $c2 README.md] w]; puts $fh "# nothing"; close $fh
    list [catch {switches::problems $c2} m] $m
} -result {1 {README.md has no section 'Options and environment variables'}}

# every planted test bug the tests and the fault runner apply starts with the deliberate-test-bug lines
proc ::switches::plant_files {root} {
    set c [file join $root tests cases]
    lsort [concat [glob -nocomplain -directory $c fault_*.dict *_fault_*.dict plant_*.patch] \
               [glob -nocomplain -directory [file join $c faults_tiny cases] *.dict]]
}
test plant-headers {every fault and plant file starts with its deliberate-test-bug lines (what it breaks, what catches it)} -body {
    set files [switches::plant_files $root]
    set bad [lmap f $files { expr {[faults::plant_header [faults::readfile $f]] eq "" ? [continue] : [file tail $f]} }]
    list [expr {[llength $files] >= 20}] $bad
} -result {1 {}}

test plant-header-planted {a plant whose first line is not the deliberate-test-bug line, or whose catch line is missing, is named} -body {
    set t [faults::readfile [file join $root tests cases plant_walk_step.patch]]
    set l [split $t \n]
    list [faults::plant_header [join [lrange $l 1 end] \n]] [faults::plant_header [join [lreplace $l 2 2] \n]] \
        [faults::plant_header "# Deliberate test bug: planted in the product by nobody, never in the product.\n[join [lrange $l 1 end] \n]"]
} -match glob -result {{line 1 is not*} {line 3 is not*} {line 1 is not*}}

cleanupTests
