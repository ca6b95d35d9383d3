# POST_FINAL_REPORT_TCL: after the flow's final report (parasitics read from
# 6_final.spef), the worst setup and hold slack at each corner of CORNERS, one
# line each, for flow/flow_report.py. It reports only and changes nothing.
set f [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  set setup [sta::worst_slack -corner $corner -max]
  set hold  [sta::worst_slack -corner $corner -min]
  puts $f [format "corner %s setup_slack_ns %.4f hold_slack_ns %.4f" $corner $setup $hold]
}
close $f
