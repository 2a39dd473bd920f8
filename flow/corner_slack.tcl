set report [open $::env(REPORTS_DIR)/corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report "$corner setup [worst_slack -max -corner $corner]"
  puts $report "$corner hold [worst_slack -min -corner $corner]"
}
close $report
