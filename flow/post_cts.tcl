# ------------------------------------------------------------------------------
# post_cts.tcl    Port budgets on the built tree, then timing repair
# ------------------------------------------------------------------------------

# The constraints are read again once the tree exists, so that the port
# delays count from the mean clock arrival. The flow's own repair after the
# tree is skipped and runs here instead.
set ::clock_tree_built 1
source $::env(COTBIN_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
