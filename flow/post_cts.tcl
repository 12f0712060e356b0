# ----------------------------------------------------------------------------
# post_cts.tcl    port delays from the built tree, then repair
# ----------------------------------------------------------------------------

set ::clock_tree_built 1
source $::env(SEARCH_LOGIC_SDC)

# Loads set after the parasitics are timed wrongly until these are
# estimated again.
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
