# routed worst slack at each corner, for firdac.flow
set report [open $::env(REPORTS_DIR)/firdac_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report "$corner setup [sta::worst_slack -max -corner $corner]"
  puts $report "$corner hold [sta::worst_slack -min -corner $corner]"
}
close $report
