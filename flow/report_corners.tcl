# worst slack at each corner, on the parasitics of the final report
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
    set setup [sta::worst_slack -max -corner $corner]
    set hold [sta::worst_slack -min -corner $corner]
    puts $report "$corner setup_slack_ns [format %.4f $setup]"
    puts $report "$corner hold_slack_ns [format %.4f $hold]"
}
close $report
