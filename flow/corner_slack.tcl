# ============================================================================
# corner_slack.tcl   Worst setup and hold slack of each corner
# ============================================================================

# The flow's own reports give the worst slack over both corners together, so
# the final report adds each corner's worst slack of every path group.
set slack_report $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $slack_report w]

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set slack_channel [open $slack_report a]
    puts $slack_channel "corner $corner $check"
    close $slack_channel
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $slack_report
  }
}
