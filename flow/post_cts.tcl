# Port budgets follow the built tree, so the constraints are read again before the
# repair that the CTS step skips.
set ::clock_tree_built 1
source $::env(ALBITE_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
