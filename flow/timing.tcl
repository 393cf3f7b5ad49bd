read_liberty $::env(TIMING_LIB)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# Each report names its library first, so a report of the other corner is refused.
set report $::env(TIMING_REPORT)
set library [get_name [lindex [get_libs *] 0]]
foreach {kind delay} {setup max hold min} {
  set file [open $report.$kind w]
  puts $file "library $library"
  close $file
  report_checks -path_delay $delay -group_path_count 5 -format full_clock_expanded -digits 4 >> $report.$kind
}
check_setup -verbose > $report.check_setup

# CLOCK-GATING CHECKS
# One path to the enable of every clock-gating cell, so each gate's own slack is read.
set gates [get_pins -of_objects [get_cells -filter "ref_name =~ sg13g2_lgcp*"] -filter "name == GATE"]
foreach {kind delay} {icg_setup max icg_hold min} {
  set file [open $report.$kind w]
  puts $file "library $library"
  close $file
  report_checks -path_delay $delay -to $gates -group_path_count 1000 -endpoint_path_count 1 -unique_paths_to_endpoint \
    -format full_clock_expanded -digits 4 >> $report.$kind
}
