# checked on the finished layout ahead of extraction, which rewrites the wires
# so that the DRC checker then finds shorts that are not there
set figures [open $::env(REPORTS_DIR)/6_final_layout.rpt w]

set antenna_nets [check_antennas -report_file $::env(REPORTS_DIR)/6_antennas.log]
puts $figures "antenna_nets = $antenna_nets"

drt::check_drc -output_file $::env(REPORTS_DIR)/6_drc.rpt -marker_name final_drc
set markers [[ord::get_db_block] findMarkerCategory final_drc]
if {$markers eq "NULL"} {
  error "the final DRC check left no markers category"
}
puts $figures "drc_markers = [$markers getMarkerCount]"

close $figures
