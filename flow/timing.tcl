# One corner's Liberty alone on the routed block, with the derate of the constraints, as sign-off times it.
set corner $::env(HEBILOCK_CORNER)
foreach library $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $library
}
read_db $::env(RESULTS_DIR)/5_route.odb

set ::clock_tree_built 1
source $::env(HEBILOCK_SDC)
set_propagated_clock [all_clocks]

# parasitics extracted once from the routed wires, then read by each corner
set spef $::env(RESULTS_DIR)/hebilock_ctrl_routed.spef
if {$::env(HEBILOCK_EXTRACT)} {
  define_process_corner -ext_model_index 0 X
  extract_parasitics -ext_model_file $::env(RCX_RULES)
  write_spef $spef
  write_def $::env(RESULTS_DIR)/5_route.def
}
read_spef $spef

report_clock_properties
report_checks -path_delay max -group_path_count 3 -digits 2
report_checks -path_delay min -group_path_count 3 -digits 2
report_worst_slack -max -digits 2
report_worst_slack -min -digits 2

# cells and areas, physical-only cells aside
set block [ord::get_db_block]
set units [[$block getTech] getDbUnitsPerMicron]
set cells 0
set flops 0
set cell_area 0.0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[$master getType] ne "CORE"} {
    continue
  }
  incr cells
  if {[$master isSequential]} {
    incr flops
  }
  set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $units / $units}]
}
set core [$block getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy] / $units / $units}]

# figures in ns for the bench, from the seconds that the timer keeps
set setup [expr {[sta::worst_slack_cmd max] * 1e9}]
set hold [expr {[sta::worst_slack_cmd min] * 1e9}]
puts [format "hebilock_timing corner %s setup_ns %.5f hold_ns %.5f cells %d flops %d cell_area_um2 %.1f core_area_um2 %.1f" \
  $corner $setup $hold $cells $flops $cell_area $core_area]
