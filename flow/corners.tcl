# ------------------------------------------------------------------------------
# corners.tcl  worst slack of each Liberty corner, after routing
# ------------------------------------------------------------------------------

set report $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $report w]

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set channel [open $report a]
    puts $channel "corner $corner $check"
    close $channel
    report_checks -scenes $corner -path_delay $delay -format slack_only \
      -digits 4 >> $report
  }
}
