#!/usr/bin/env tclsh
# make setup: install what is missing, check what cannot be installed here. Idempotent; fast when all is there.
#   1. the kit: $PDK must be sky130A, installed under $PDK_ROOT (sim/kit.tcl); else one line and exit 1, nothing else
#   2. each tool the flow calls: when missing, Debian's package by apt-get (root only; `apt-get update` once, first),
#      or one line saying Debian has none (magic, openvaf)
#   3. CACE, pinned (cace_version below, as README says), into build/venv from PyPI; re-installed when it differs
# One setup at a time: the script re-runs itself under flock on build/setup.lock, and apt-get runs under a lock of the
# machine's (/run/lock/beamtrim-apt.lock), so that two `make` at once, in one clone or two, do not collide.
set root [file normalize [file join [file dirname [info script]] ..]]
set cace_version 2.13.0
set apt_lock /run/lock/beamtrim-apt.lock

source [file join $root sim kit.tcl]
::kit::refuse_or_go setup

if {[lindex $argv 0] ne "-locked"} {
    if {[auto_execok flock] eq ""} {
        puts stderr "setup: flock not found (Debian's util-linux): cannot serialise concurrent setups"
        exit 1
    }
    file mkdir [file join $root build]
    set rc [catch {exec flock [file join $root build setup.lock] [info nameofexecutable] [file normalize [info script]] -locked \
                       >@stdout 2>@stderr}]
    exit $rc
}

set errors {}

# tool -> Debian 13 package ("" where Debian has none). netgen's LVS is Debian's netgen-lvs, whose command is
# netgen-lvs (Debian's package netgen is another program, a mesh generator): the flow's `netgen` is linked to it.
set tools {
    ngspice ngspice
    xschem  xschem
    magic   ""
    netgen  netgen-lvs
    klayout klayout
    openvaf ""
    gnuplot gnuplot-nox
    python3 python3
}
set debs {}
foreach {tool pkg} $tools {
    if {[auto_execok $tool] ne ""} continue
    if {$pkg eq ""} {
        lappend errors "setup: $tool not found on PATH, and Debian 13 has no package for it: install it by hand (README: the tool table)"
    } else {
        lappend debs $pkg
    }
}
# python3 -m venv needs ensurepip (Debian's python3-venv); tcllib gives json, math::statistics, csv to tclsh
if {"python3" ni $debs && [catch {exec python3 -c "import venv, ensurepip" 2>@1}]} { lappend debs python3-venv }
if {"python3" in $debs} { lappend debs python3-venv }
if {[catch {package require json; package require math::statistics}]} { lappend debs tcllib }

proc apt {args} {
    global apt_lock
    exec flock $apt_lock apt-get -q {*}$args >@stdout 2>@stderr
}
if {[llength $debs]} {
    if {[exec id -u] ne "0"} {
        lappend errors "setup: missing Debian packages $debs: run as root, or: sudo apt-get update && sudo apt-get install $debs"
    } else {
        # the package lists once, before any install (.ci/run has done it when it says so)
        if {[info exists env(BEAMTRIM_APT_UPDATED)] && $env(BEAMTRIM_APT_UPDATED) eq "1"} {
            set upd 0
        } else {
            puts "setup: apt-get update"
            set upd [catch {apt update}]
        }
        if {$upd} {
            lappend errors "setup: apt-get update failed; cannot install $debs"
        } else {
            puts "setup: apt-get install $debs"
            if {[catch {apt install -y {*}$debs}]} { lappend errors "setup: apt-get could not install $debs" }
        }
    }
    # auto_execok remembers a command it did not find
    array unset ::auto_execs
}
if {"netgen-lvs" in $debs && [auto_execok netgen] eq "" && [file executable /usr/lib/netgen/bin/netgen]
    && ![catch {file link -symbolic /usr/local/bin/netgen /usr/lib/netgen/bin/netgen}]} {
    puts "setup: netgen -> Debian's netgen-lvs (/usr/local/bin/netgen)"
}
foreach {tool pkg} $tools {
    if {$pkg ne "" && $pkg in $debs && [auto_execok $tool] eq ""} {
        lappend errors "setup: $tool still not on PATH after apt-get install $pkg"
    }
}

# CACE, pinned, in a project venv (about 260 MB, once)
set venv [file join $root build venv]
set vpy [file join $venv bin python]
proc cace_installed {} {
    global vpy
    if {[catch {exec $vpy -c "import importlib.metadata as m; print(m.version('cace'))" 2>/dev/null} v]} { return "" }
    return [string trim $v]
}
if {![llength $errors] && [set have [cace_installed]] ne $cace_version} {
    puts "setup: installing CACE $cace_version into build/venv (PyPI)[expr {$have ne "" ? " in place of $have" : ""}]"
    if {[catch {exec $vpy -c "" 2>/dev/null}] && [catch {exec python3 -m venv --clear $venv >@stdout 2>@stderr} e]} {
        lappend errors "setup: python3 -m venv build/venv failed: [lindex [split $e \n] 0]"
    } elseif {[catch {exec [file join $venv bin pip] install -q cace==$cace_version >@stdout 2>@stderr} e]} {
        lappend errors "setup: CACE $cace_version install failed: [lindex [split $e \n] 0]"
    } elseif {[set have [cace_installed]] ne $cace_version} {
        lappend errors "setup: build/venv has CACE '$have' after installing $cace_version"
    }
}

if {[llength $errors]} {
    foreach e $errors { puts stderr $e }
    exit 1
}
puts "setup: ok ([::kit::dir]; ngspice xschem magic netgen klayout openvaf gnuplot python3 tcllib; CACE $cace_version in build/venv)"
