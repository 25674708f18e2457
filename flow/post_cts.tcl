# ---------------------------------------------------------------------------
# post_cts.tcl  timing repair of mostrim_cal on the built tree
# ---------------------------------------------------------------------------
set ::clock_tree_built 1
source $::env(MOSTRIM_SDC)
repair_timing_helper
detailed_placement
