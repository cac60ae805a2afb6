# In the final report's own session, with its extracted parasitics: the worst setup and hold slack
# at each corner, and the constraints as the timer holds them (for the derate).
set file [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $file [format "corner %s setup %.4f hold %.4f" $corner \
    [worst_slack -max -corner $corner] \
    [worst_slack -min -corner $corner]]
}
close $file
write_sdc -no_timestamp $::env(REPORTS_DIR)/6_timer.sdc

# signal nets with two or more pins and no routed wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND} || [$net isSpecial]} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} { incr unrouted }
}
set file [open $::env(REPORTS_DIR)/6_unrouted.rpt w]
puts $file "unrouted nets $unrouted"
close $file
