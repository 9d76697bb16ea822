# CORNER SLACKS
# report_worst_slack takes no corner, so each corner's worst setup and hold
# slack over every path group goes to a report of its own.
set corner_report $::env(REPORTS_DIR)/6_corners.rpt
close [open $corner_report w]

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set handle [open $corner_report a]
    puts $handle "corner $corner $check"
    close $handle
    report_checks -scenes $corner -path_delay $delay -format slack_only -digits 3 >> $corner_report
  }
}
