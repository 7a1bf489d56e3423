#!/usr/bin/env tclsh
# make setup: install what is missing, check what cannot be installed here. Idempotent; fast when all is there.
# Debian packages by apt-get (root only), CACE into build/venv from PyPI, tools and the kit checked on PATH.
set root [file normalize [file join [file dirname [info script]] ..]]
set errors {}

# tools that come with the machine image; one clear line each when absent
foreach tool {ngspice xschem magic netgen klayout openvaf} {
    if {[auto_execok $tool] eq ""} { lappend errors "setup: $tool not found on PATH (needed by the sign-off flow)" }
}
if {![info exists env(PDK_ROOT)] || ![file isdirectory [file join $env(PDK_ROOT) sky130A]]} {
    set where [expr {[info exists env(PDK_ROOT)] ? "$env(PDK_ROOT)/sky130A" : "\$PDK_ROOT (unset)"}]
    lappend errors "setup: kit not found at $where; set PDK_ROOT to the folder holding sky130A"
}

# Debian: tcllib (json, math::statistics, csv) and gnuplot-nox (plots, pngcairo)
proc have_deb {pkg} {
    expr {![catch {exec dpkg-query -W -f {${Status}} $pkg 2>/dev/null} st] && [string match "*install ok installed*" $st]}
}
set debs {tcllib gnuplot-nox}
set missing {}
foreach p $debs { if {![have_deb $p]} { lappend missing $p } }
if {[llength $missing]} {
    if {[exec id -u] ne "0"} {
        lappend errors "setup: Debian packages missing: $missing (run as root or: sudo apt-get install $missing)"
    } else {
        puts "setup: apt-get install $missing"
        if {[catch {exec apt-get install -y -q {*}$missing >@stdout 2>@stderr}]} {
            catch {exec apt-get update -q >@stdout 2>@stderr}
            if {[catch {exec apt-get install -y -q {*}$missing >@stdout 2>@stderr}]} {
                lappend errors "setup: apt-get could not install $missing"
            }
        }
    }
}

# CACE in a project venv (about 260 MB, once)
set venv [file join $root build venv]
set cace [file join $venv bin cace]
if {![file executable $cace]} {
    puts "setup: installing CACE into build/venv (PyPI)"
    set py [expr {[auto_execok python3] ne "" ? "python3" : ""}]
    if {$py eq ""} {
        lappend errors "setup: python3 not found; CACE cannot be installed"
    } elseif {[catch {exec $py -m venv $venv >@stdout 2>@stderr} e] ||
              [catch {exec [file join $venv bin pip] install -q cace >@stdout 2>@stderr} e]} {
        lappend errors "setup: CACE install failed: [lindex [split $e \n] 0]"
    }
}

if {[llength $errors]} {
    foreach e $errors { puts stderr $e }
    exit 1
}
puts "setup: ok (tools, sky130A, tcllib, gnuplot-nox, CACE in build/venv)"
