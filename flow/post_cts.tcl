# ==============================================================================
# post_cts.tcl -- constraints against the built tree, then repair
# ==============================================================================
# SDC_FILE is gone by this stage, so the SDC comes in under its own name.
set ::clock_tree_built 1
source $::env(LINEXA_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
