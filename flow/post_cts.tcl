# ==============================================================================
# post_cts.tcl  -  timing repair after the clock tree
# ==============================================================================
# The stock repair after CTS is skipped and done here, with the tree marked as built and
# the constraints read again so that the propagated clock and the derate are in force.
set ::clock_tree_built 1
source $::env(GAIN_CTRL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
