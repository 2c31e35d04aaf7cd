# ------------------------------------------------------------------------------
# post_cts.tcl
# Port budgets on the built clock tree
# ------------------------------------------------------------------------------

# SDC_FILE is unset at this step, so the flow passes the path under its own name
set ::clock_tree_built 1
source $::env(RX_LOGIC_SDC)

# Setup meets its margin within 50 repair iterations here. The bound stops a
# floorplan that cannot close from repairing for a thousand.
repair_timing_helper -max_iterations $::env(RX_LOGIC_REPAIR_ITERATIONS)
detailed_placement

# With the host ports timed at the clk_500 port the first repair stops with
# host inputs about 50 ps short of hold (RSZ-0064). A hold pass on the placed
# result closes them with a few more buffers.
repair_timing -hold -setup_margin $::env(SETUP_SLACK_MARGIN) -hold_margin $::env(HOLD_SLACK_MARGIN) \
  -max_iterations $::env(RX_LOGIC_REPAIR_ITERATIONS) -verbose
detailed_placement
