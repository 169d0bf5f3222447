# Slack report for each corner

# Write the worst slacks of each corner on the final parasitics
set report_path $::env(REPORTS_DIR)/6_corner_slack.rpt
set report [open $report_path w]
puts $report "time unit: [sta::unit_scale_abbreviation time][sta::unit_suffix time]"
foreach corner $::env(CORNERS) {
  puts $report [format "corner %s setup_slack %.4f" $corner [worst_slack -corner $corner -max]]
  puts $report [format "corner %s hold_slack %.4f" $corner [worst_slack -corner $corner -min]]
}
close $report

# Append each corner's worst paths
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    report_checks -corner $corner -path_delay $delay -format full_clock_expanded \
      >> $report_path
  }
}
puts "Wrote $report_path"
