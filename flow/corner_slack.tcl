# POST_FINAL_REPORT_TCL: worst slack at each corner, with the SDC's derate and
# then without it (removed last, after the flow's own figures), for
# flow/flow_report.py, which checks that the derate changed the figures.
set f [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  set setup [sta::worst_slack -corner $corner -max]
  set hold  [sta::worst_slack -corner $corner -min]
  puts $f [format "corner %s setup_slack_ns %.4f hold_slack_ns %.4f" $corner $setup $hold]
}
unset_timing_derate
foreach corner $::env(CORNERS) {
  set setup [sta::worst_slack -corner $corner -max]
  set hold  [sta::worst_slack -corner $corner -min]
  puts $f [format "underated %s setup_slack_ns %.4f hold_slack_ns %.4f" $corner $setup $hold]
}
close $f
