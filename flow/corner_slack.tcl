# worst setup and hold path of every corner, on the extracted parasitics of the final report
set report_file $::env(REPORTS_DIR)/6_corner_slack.rpt
set report [open $report_file w]
close $report

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set report [open $report_file a]
    puts $report "corner $corner $check"
    close $report
    report_checks -path_delay $delay -corner $corner -group_path_count 1 \
      -format full_clock_expanded -fields {slew cap} -digits 4 >> $report_file
  }
}

# unclocked, unconstrained and looped paths; the heading tells an empty check from a missing one
set check_file $::env(REPORTS_DIR)/6_check_setup.rpt
set report [open $check_file w]
puts $report "check_setup"
close $report
check_setup -verbose >> $check_file
