# ============================================================================
# flow_post_cts.tcl : port budgets and timing repair after the tree
# ============================================================================

# Constraints against the built tree
set ::clock_tree_built 1
source $::env(HB_SDC)

# Repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
