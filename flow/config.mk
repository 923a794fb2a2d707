# ORFS design configuration of naikor_sequencer on ihp-sg13g2
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME     = naikor_sequencer
export DESIGN_NICKNAME = naikor_sequencer
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(ROOT_DIR)/rtl/naikor_sequencer.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

# both library corners, each repaired by the flow
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair waits until the SDC is read again with the clock tree built.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export NAIKOR_SDC             = $(FLOW_DIR)/constraint.sdc

# tracks on the cells' grid, and a lighter layer adjustment
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# per-corner slack beside the stock finish report, which gives the worst over both corners
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl

export NUM_CORES = 2
