# WORST SLACK AT EACH CORNER
# The stock report gives only the worst over both corners. This runs at the end of the final
# report's session, so both corners see the extracted parasitics.
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  puts $report "$corner setup_slack_ns [format %.4f [worst_slack -corner $corner -max]]"
  puts $report "$corner hold_slack_ns [format %.4f [worst_slack -corner $corner -min]]"
}
close $report
