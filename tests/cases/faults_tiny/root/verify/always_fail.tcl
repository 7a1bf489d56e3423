# a broken check: fails whatever the design
puts "FAIL: gain outside 50..70"
exit 1
