# WORST SLACK BY CORNER
set path $::env(REPORTS_DIR)/6_corner_slack.rpt
set report [open $path w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  puts $report "$corner setup [format %.4f [sta::time_sta_ui [sta::worst_slack_scene $scene max]]]"
  puts $report "$corner hold [format %.4f [sta::time_sta_ui [sta::worst_slack_scene $scene min]]]"
}
close $report

# WORST PATHS
foreach corner $::env(CORNERS) {
  report_checks -path_delay min_max -scenes $corner -format full_clock_expanded >> $path
}
