# ------------------------------------------------------------------------------
# post_cts.tcl
# Port budgets on the built clock tree
# ------------------------------------------------------------------------------

# SDC_FILE is unset at this step, so the flow passes the path under its own name
set ::clock_tree_built 1
source $::env(RX_LOGIC_SDC)

repair_timing_helper
detailed_placement
