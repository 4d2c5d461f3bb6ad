# worst slack of every path group, for each corner and check
set report $::env(REPORTS_DIR)/6_corner_slack.rpt
file delete $report
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set file [open $report a]
    puts $file "== $corner $delay"
    close $file
    report_checks -scenes $corner -path_delay $delay -format slack_only -digits 3 >> $report
  }
}
