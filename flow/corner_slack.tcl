# WORST SLACK BY CORNER
# The stock report gives one worst slack over both corners, so each corner is reported apart.
set corner_report $::env(REPORTS_DIR)/6_finish_corners.rpt
set stream [open $corner_report w]
foreach corner $::env(CORNERS) {
  foreach {check min_max} {setup -max hold -min} {
    puts $stream [format "%s %s %.4f" $check $corner [sta::worst_slack $min_max -corner $corner]]
  }
}
close $stream

foreach corner $::env(CORNERS) {
  foreach min_max {max min} {
    report_checks -path_delay $min_max -corner $corner -fields {slew cap fanout} \
      -format full_clock_expanded >> $corner_report
  }
}
