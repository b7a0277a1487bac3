# worst slack of each corner on the routed parasitics, one group a line
set corner_report $::env(REPORTS_DIR)/6_corners.rpt
close [open $corner_report w]

foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set handle [open $corner_report a]
    puts $handle "corner $corner $delay"
    close $handle
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 2 >> $corner_report
  }
}
