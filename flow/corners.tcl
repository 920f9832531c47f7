# ----------------------------------------------------------------------------
# corners.tcl    worst paths of the final layout at each corner
# ----------------------------------------------------------------------------
set report $::env(REPORTS_DIR)/6_corners.rpt
set handle [open $report w]
puts $handle "corners $::env(CORNERS)"
close $handle

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set handle [open $report a]
    puts $handle "\n==== $corner $check"
    close $handle
    report_checks -corner $corner -path_delay $delay -group_path_count 1 \
      -fields {slew cap fanout} -digits 4 >> $report
  }
}
