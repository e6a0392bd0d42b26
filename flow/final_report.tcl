# WORST SLACK AT EACH CORNER
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report "setup $corner [format %.4f [worst_slack -max -corner $corner]]"
  puts $report "hold $corner [format %.4f [worst_slack -min -corner $corner]]"
}
close $report
