read_liberty $::env(TIMING_LIB)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

set block [ord::get_db_block]

# CELLS AND AREA
# Fill and other physical-only cells are not counted.
set cells 0
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller] || [$master getType] in {CORE_SPACER CORE_WELLTAP CORE_ANTENNACELL ENDCAP}} {
    continue
  }
  incr cells
  set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
}

# UNROUTED NETS
set unrouted 0
foreach net [$block getNets] {
  if {[$net getSigType] in {POWER GROUND}} {
    continue
  }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins > 1 && [$net getWire] eq "NULL"} {
    incr unrouted
  }
}

set antenna_nets [check_antennas -report_file $::env(CHECKS_REPORT).antenna]

set die [$block getDieArea]
set report [open $::env(CHECKS_REPORT) w]
puts $report "cells $cells"
puts $report [format "cell_area_um2 %.3f" $area]
puts $report [format "die_area_um2 %.3f" [expr {[ord::dbu_to_microns [$die dx]] * [ord::dbu_to_microns [$die dy]]}]]
puts $report "unrouted_nets $unrouted"
puts $report "antenna_nets $antenna_nets"
close $report

write_sdf -divider . -include_typ -digits 4 $::env(CHECKS_SDF)
