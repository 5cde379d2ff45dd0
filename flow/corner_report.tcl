# Worst setup and hold slack at each corner, read by flow/report.py

set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set path [lindex [find_timing_paths -path_delay $delay -scenes $corner -sort_by_slack] 0]
    if { $path == "" } {
      close $report
      error "no constrained $check path at the $corner corner"
    }
    puts $report "$corner $check [sta::format_time [$path slack] 4] [get_full_name [$path pin]]"
  }
}
close $report
