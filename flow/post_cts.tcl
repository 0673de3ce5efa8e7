# ==========================================================================================
# post_cts.tcl            port budgets on the built tree, then repair
# ==========================================================================================
# SDC_FILE is unset in this step, so config.mk passes the path as LUAVEL_SDC.
set ::clock_tree_built 1
source $::env(LUAVEL_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
