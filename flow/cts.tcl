# ============================================================================
# cts.tcl -- port budgets and timing repair on the built tree
# ============================================================================

# The SDC is read again so that the port delays count from the mean clock
# arrival of this tree. The flow has dropped SDC_FILE by this stage.
set ::clock_tree_built 1
source $::env(CONSTRAINTS_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
