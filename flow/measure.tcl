# One Liberty corner on the routed database, as sign-off reads it
read_liberty $::env(MEASURE_LIBERTY)
read_db $::env(MEASURE_ODB)
read_spef $::env(MEASURE_SPEF)
set ::clock_tree_built 1
source $::env(LOGIC_SDC)

set report $::env(MEASURE_REPORT)
if {$::env(MEASURE_WHAT) eq "timing"} {
  report_worst_slack -max -digits 4 > $report
  report_worst_slack -min -digits 4 >> $report
  report_checks -path_delay max -digits 4 -format full_clock_expanded > $report.paths
  report_checks -path_delay min -digits 4 -format full_clock_expanded >> $report.paths
} else {
  # inputs toggle at 0.1 of their clock's rate, registers follow what reaches them
  set_power_activity -input -activity 0.1
  report_power -digits 6 > $report

  # AREA
  # Fill cells are left out of the cell count and area.
  set block [ord::get_db_block]
  set micron [$block getDbUnitsPerMicron]
  set cells 0
  set cell_area 0.0
  foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master isFiller]} continue
    incr cells
    set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
  }
  set core [$block getCoreArea]
  set core_area [expr {double([$core dx]) * [$core dy] / $micron / $micron}]
  set handle [open $report a]
  puts $handle [format "Cells %d area %.1f um^2 core %.1f um^2" $cells $cell_area $core_area]
  close $handle
}
