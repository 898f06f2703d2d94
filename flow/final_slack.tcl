set figures [open $::env(REPORTS_DIR)/6_final_slack.rpt w]

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set ends [find_timing_paths -path_delay $delay -scenes $corner -group_path_count 1]
    if {![llength $ends]} {
      error "no constrained $check path at the $corner corner"
    }
    set worst {}
    foreach end $ends {
      set slack [sta::time_sta_ui [$end slack]]
      if {$worst eq "" || $slack < $worst} { set worst $slack }
    }
    puts $figures "${check}_${corner}_ns = [format %.4f $worst]"
  }
  report_checks -path_delay min_max -scenes $corner -group_path_count 2 \
    -fields {slew cap fanout} -format full_clock_expanded >> $::env(REPORTS_DIR)/6_corner_paths.rpt
}

close $figures
