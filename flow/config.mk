export TATREC_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = tatrec_ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(sort $(wildcard $(TATREC_ROOT)/rtl/*.sv))
export SDC_FILE      = $(TATREC_ROOT)/flow/tatrec_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# TIMING CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
# Repair works on placement and global-route estimates, so setup is repaired 0.1 ns past zero.
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.60
export PRE_GLOBAL_PLACE_TCL = $(TATREC_ROOT)/flow/keep_clock_port.tcl
export PRE_RESIZE_TCL = $(TATREC_ROOT)/flow/release_clock_port.tcl
export MAKE_TRACKS = $(TATREC_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(TATREC_ROOT)/flow/fastroute.tcl

# CLOCK TREE
# The Liberty fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair after the tree is done in post_cts.tcl, with the SDC read again on the built tree. SDC_FILE
# is unset by then, so the path is passed under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TATREC_ROOT)/flow/post_cts.tcl
export TATREC_SDC = $(SDC_FILE)

# ROUTING AND FILL
# Decap cells break rule M1.b, so the rows are filled with filler cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# run_flow.py sets NUM_CORES to every core and nices the flow, so it uses the cores that the lane benches leave.
# 2 and 8 threads gave the same routed block and slack.
export OR_SEED = 1
