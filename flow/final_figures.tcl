# Slack at each corner and unrouted nets, after the flow's final report

set figures [open $::env(REPORTS_DIR)/6_figures.rpt w]

# Worst slack, one corner at a time
foreach corner $::env(CORNERS) {
  puts $figures [format "setup_%s_ns = %.4f" $corner [sta::worst_slack -max -corner $corner]]
  puts $figures [format "hold_%s_ns = %.4f" $corner [sta::worst_slack -min -corner $corner]]
}

# Signal nets with two or more pins and no routed wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net isSpecial] || [$net getSigType] in {POWER GROUND} } {
    continue
  }
  set pins [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
  if { $pins >= 2 && [$net getWire] == "NULL" } {
    incr unrouted
  }
}
puts $figures "unrouted_nets = $unrouted"

close $figures
