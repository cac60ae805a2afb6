# ORFS design configuration of the training logic (DESIGN_CONFIG for flow/run.sh)
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = mekar_logic
export DESIGN_NICKNAME = mekar_logic
export PLATFORM = ihp-sg13g2

# run.sh passes the Makefile's RTL list
export VERILOG_FILES = $(MEKAR_RTL)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)constraint.sdc

# the SDC again after the tree, under a name of our own, because ORFS unsets SDC_FILE by then
export MEKAR_SDC = $(FLOW_DIR)constraint.sdc

# both corners repaired and reported
export CORNERS = slow fast

# floorplan
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.60
# one site of padding on each side of every cell: neighbours stand two sites apart, and the Metal2
# tracks between them carry no pin
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export MAKE_TRACKS = $(FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# clock tree: Liberty's fanout limit of 8 holds on the clock nets too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair after the tree is done in POST_CTS_TCL, with the SDC read again on the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)post_cts.tcl
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# decap cells left out of the fill, because placed late they break the routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# slack at each corner and the timer's constraints, written at the end of the final report
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)final_corners.tcl
