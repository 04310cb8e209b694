# ============================================================================
# after_tree.tcl    Port budgets against the built clock tree
# ============================================================================

set ::clock_tree_built 1
source $::env(MULT8_SDC)
repair_timing_helper
detailed_placement
