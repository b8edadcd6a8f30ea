# worst slack of each path group, one corner at a time, in the final session
set filename $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $filename w]

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set out [open $filename a]
    puts $out "corner $corner $check"
    close $out
    report_checks -path_delay $delay -scenes $corner -format slack_only >> $filename
  }
}
