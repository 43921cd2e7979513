# ==============================================================================
# post_cts.tcl    timing repair after the clock tree, at both corners
# ==============================================================================
# The SDC sets the clock propagated once the tree is built.
set ::clock_tree_built 1
source $::env(DWA_SDC)
repair_timing_helper
detailed_placement
