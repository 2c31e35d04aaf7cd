# ------------------------------------------------------------------------------
# config.mk
# ORFS configuration of rx_logic on asap7
# ------------------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

export PLATFORM      = asap7
export DESIGN_NAME   = rx_logic
export VERILOG_FILES = $(sort $(wildcard $(RTL_DIR)/*.sv))
export SDC_FILE      = $(FLOW_DIR)/rx_logic.sdc

# Yosys' own reader takes no return statement in a function
export SYNTH_HDL_FRONTEND = slang

# corners
export CORNER            = WC
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES    = $(BC_NLDM_LIB_FILES)

# floorplan
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# A free site on each side of every cell. Pin access between abutting cells
# took 40 s in global and again in detailed routing, and 5 s with the gap.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# routing
export FASTROUTE_TCL         = $(FLOW_DIR)/fastroute.tcl
export PRE_DETAIL_ROUTE_TCL  = $(FLOW_DIR)/route_threads.tcl
export POST_DETAIL_ROUTE_TCL = $(FLOW_DIR)/route_steps.tcl
export DETAILED_ROUTE_ARGS   = -single_step_dr -verbose 1

# The passes of route_steps.tcl run after the stock step's detailed_route, which
# only prepares them, so its antenna repair would come before any wire is
# drawn. asap7 has no diode cell, and check_antennas still reports the routed
# block.
export SKIP_ANTENNA_REPAIR_POST_DRT = 1

# timing repair after the tree, on port budgets that follow it
export RX_LOGIC_SDC               = $(SDC_FILE)
export SKIP_CTS_REPAIR_TIMING     = 1
export POST_CTS_TCL               = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN          = 10
export SETUP_SLACK_MARGIN         = 10
export RX_LOGIC_REPAIR_ITERATIONS = 100
export POST_SYNTH_TCL             = $(FLOW_DIR)/clock_root.tcl

# Timing is repaired after the tree only. Placement parasitics come within
# 2 ps of the extracted routing on this block, while the global-route estimate
# reads its worst path 95 ps slower, so a repair after global routing chases
# paths that the routed block meets.
export SKIP_INCREMENTAL_REPAIR = 1

# The stage reports cost about 90 s a run, and corner_timing.tcl judges the
# routed block on its own.
export SKIP_REPORT_METRICS = 1
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_report.tcl

# no IR-drop analysis in the final report
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
