#!/usr/bin/env tclsh
# A sign-off step whose content arrives with a later issue says so, and the test harness counts it as
# pending, never as passed. Usage: tclsh sim/pending.tcl STEP ISSUE WHAT
lassign $argv step issue what
puts "$step: PENDING - nothing to run yet ($what arrives with issue $issue)"
