# The count clocks exist only once the tree is built, so the constraints are read again here and
# the timing repaired against them. SDC_FILE is unset in this step, hence a variable of our own.
set ::clock_tree_built 1
source $::env(HEBILOCK_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
