# Final timing at one library, read on its own

read_liberty $::env(STA_LIBERTY)
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef $::env(STA_SPEF)

puts "slack setup [format %.4f [worst_slack -max]]"
puts "slack hold [format %.4f [worst_slack -min]]"

# Cells without the fillers
set block [ord::get_db_block]
set units [[$block getTech] getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if { [$master getType] == "CORE_SPACER" } {
    continue
  }
  incr cells
  set area [expr { $area + double([$master getWidth]) * [$master getHeight] / $units / $units }]
}
puts "cells $cells"
puts "area_um2 [format %.1f $area]"

report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
