# The spec table against the customer's brief: every brief row present, brief figures unchanged,
# a reason wherever the project's limit differs, and the limits as frozen at the hand-analysis milestone.
source [file join [file dirname [info script]] runner.tcl]

namespace eval ::spec {}

# The customer's requirements are copied into tests/fixtures so a clean clone carries them; shared_brief is the
# customer's original beside the repository, which a test holds the copy equal to (missing or different: a failure).
proc ::spec::brief_file {} { file join $::runner::root tests fixtures requirements.tsv }
proc ::spec::shared_brief {} { file normalize [file join $::runner::root .. shared spec requirements.tsv] }

# The copy against the customer's file: "" when both exist and are byte for byte the same, else why not.
proc ::spec::fixture_problem {copy original} {
    foreach f [list $copy $original] { if {![file isfile $f]} { return "no file $f" } }
    set t {}
    foreach f [list $copy $original] { set fh [open $f rb]; lappend t [read $fh]; close $fh }
    if {[lindex $t 0] ne [lindex $t 1]} { return "$copy differs from $original" }
    return ""
}

# a row's bench, views and corner sets: named, and the sets known (spec/corners.tsv)
proc ::spec::placed {r} {
    set id [dict get $r id]
    set problems {}
    foreach k {bench views corners} {
        if {[string trim [dict get $r $k]] eq ""} { lappend problems "row '$id': no $k" }
    }
    if {[dict get $r corners] ne "none"} {
        foreach s [split [dict get $r corners] +] {
            if {[catch {runner::corner_set $s}]} { lappend problems "row '$id': unknown corner set '$s'" }
        }
    }
    return $problems
}

# Returns a list of problems (empty when the table is sound).
proc ::spec::validate {specfile brieffile {frozenfile ""}} {
    set problems {}
    set spec [runner::read_tsv $specfile]
    set byid [dict create]
    foreach r $spec { dict set byid [dict get $r id] $r }
    foreach b [runner::read_tsv $brieffile] {
        set id [dict get $b id]
        if {![dict exists $byid $id]} { lappend problems "brief row '$id' missing from the spec table"; continue }
        set r [dict get $byid $id]
        foreach {bk sk} {min brief_min max brief_max unit unit quantity quantity conditions brief_conditions} {
            if {[dict get $b $bk] ne [dict get $r $sk]} {
                lappend problems "row '$id': $sk is '[dict get $r $sk]' but the brief says '[dict get $b $bk]'"
            }
        }
        foreach {lk bk} {limit_min brief_min limit_max brief_max} {
            if {[dict get $r $lk] ne [dict get $r $bk] && [string trim [dict get $r limit_reason]] eq ""} {
                lappend problems "row '$id': $lk differs from the brief without a limit_reason"
            }
        }
        # never eased: a customer bound is kept, or made stricter
        foreach {lk bk side} {limit_min brief_min min limit_max brief_max max} {
            set l [dict get $r $lk]; set b [dict get $r $bk]
            if {$b eq ""} continue
            if {![string is double -strict $l]} { lappend problems "row '$id': $lk is '$l' where the customer's figure bounds it at $b"; continue }
            if {($side eq "min" && $l < $b) || ($side eq "max" && $l > $b)} { lappend problems "row '$id': $lk $l eases the customer's figure $b" }
        }
        lappend problems {*}[placed $r]
    }
    # project rows (not in the brief): no brief figures, a limit_reason (why the row and its limit), bench, views, corners
    set bids [lmap b [runner::read_tsv $brieffile] {dict get $b id}]
    foreach r $spec {
        set id [dict get $r id]
        if {$id in $bids} continue
        if {[dict get $r brief_min] ne "" || [dict get $r brief_max] ne ""} { lappend problems "row '$id': not a brief row but has brief figures" }
        if {[string trim [dict get $r limit_reason]] eq ""} { lappend problems "row '$id': not a brief row and no limit_reason" }
        lappend problems {*}[placed $r]
    }
    if {$frozenfile ne ""} {
        foreach f [runner::read_tsv $frozenfile] {
            set id [dict get $f id]
            if {![dict exists $byid $id]} continue
            foreach k {limit_min limit_max} {
                if {[dict get $f $k] ne [dict get $byid $id $k]} {
                    lappend problems "row '$id': $k changed after the hand-analysis milestone ([dict get $f $k] -> [dict get $byid $id $k])"
                }
            }
        }
    }
    return $problems
}
