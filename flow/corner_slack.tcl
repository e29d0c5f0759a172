# Worst setup and hold slack of the routed logic at each corner, on the extracted parasitics
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report "corner $corner"
  puts $report "setup [format %.4f [sta::worst_slack -scene $corner -max]]"
  puts $report "hold [format %.4f [sta::worst_slack -scene $corner -min]]"
}
close $report
