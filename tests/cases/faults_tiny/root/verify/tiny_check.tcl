# stand-in spec check: the gain in xschem/amp.sch must lie in 50..70; a file without a gain crashes the check
set fh [open xschem/amp.sch]; set t [read $fh]; close $fh
regexp {gain=(\d+)} $t -> g
if {$g < 50 || $g > 70} { puts "FAIL: gain $g outside 50..70"; exit 1 }
puts "tiny gain $g"
