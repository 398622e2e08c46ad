# Slack per corner after the final report
# runs in the flow's final step (POST_FINAL_REPORT_TCL), parasitics from the routed layout
set out [open $::env(REPORTS_DIR)/macsum_slack.txt w]
foreach corner $::env(CORNERS) {
  set setup [sta::worst_slack -corner $corner -max]
  set hold  [sta::worst_slack -corner $corner -min]
  puts $out [format "slack %s setup %.4f hold %.4f" $corner $setup $hold]
}
close $out
# worst paths, each corner
set paths $::env(REPORTS_DIR)/macsum_paths.rpt
file delete $paths
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    report_checks -path_delay $delay -scenes $corner -format full_clock_expanded \
      -fields {slew cap fanout} -digits 4 >> $paths
  }
}
