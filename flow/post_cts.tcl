# ----------------------------------------------------------------------------
#  post_cts.tcl    timing repair on the built clock tree
# ----------------------------------------------------------------------------

# The flow has unset SDC_FILE by this stage, so the path comes under its own name.
set ::clock_tree_built 1
source $::env(SNIB_SDC)

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
