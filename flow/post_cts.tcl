# ------------------------------------------------------------------------------
# post_cts.tcl
# Port budgets on the built clock tree
# ------------------------------------------------------------------------------

# SDC_FILE is unset at this step, so the flow passes the path under its own name
set ::clock_tree_built 1
source $::env(RX_LOGIC_SDC)

# Setup and hold each meet their margins within 50 repair iterations here. The
# bound stops a floorplan that cannot close from repairing for a thousand.
repair_timing_helper -max_iterations $::env(RX_LOGIC_REPAIR_ITERATIONS)
detailed_placement
