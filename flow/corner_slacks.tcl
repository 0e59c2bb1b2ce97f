# =============================================================================
# corner_slacks.tcl: worst setup and hold slack of each corner
# =============================================================================

set report_file $::env(REPORTS_DIR)/6_corner_slacks.rpt
close [open $report_file w]

foreach corner $::env(CORNERS) {
  foreach {check path_delay} {setup max hold min} {
    set stream [open $report_file a]
    puts $stream "corner $corner $check"
    close $stream
    report_checks -path_delay $path_delay -corner $corner -format slack_only >> $report_file
  }
}
