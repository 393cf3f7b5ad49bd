read_liberty $::env(TIMING_LIB)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

read_vcd -scope $::env(ACTIVITY_SCOPE) $::env(ACTIVITY_VCD)
# The report names its library first, so a report of another corner is refused.
set file [open $::env(POWER_REPORT) w]
puts $file "library [get_name [lindex [get_libs *] 0]]"
close $file
report_power -digits 4 >> $::env(POWER_REPORT)
