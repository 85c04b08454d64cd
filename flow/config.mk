# Pewcap logic on ihp-sg13g2

export PLATFORM = ihp-sg13g2
export DESIGN_NAME = $(PEWCAP_TOP)
export VERILOG_FILES = $(PEWCAP_RTL)
export SDC_FILE = $(PEWCAP_SDC)
export SYNTH_HDL_FRONTEND = slang

# Size the core from the cell area
export CORE_UTILIZATION ?= 40
export PLACE_DENSITY ?= 0.65

# Repair at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# Build the clock tree
# The Liberty fanout limit of 8 holds on the tree too. A buffer distance of
# 50 um buffers the branch points of a small tree, so the root stays within it.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Repair timing once the tree is built, in the hook
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PEWCAP_FLOW_DIR)/post_cts.tcl

# Route on the cells' grid
# The platform's tracks on Metal1 to Metal5 miss the pins, so they are
# replaced by tracks on the 0.48 um site and 0.42 um row grid.
export MAKE_TRACKS = $(PEWCAP_FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(PEWCAP_FLOW_DIR)/fastroute.tcl

# Fill the rows before detailed routing
# The platform's decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export PRE_DETAIL_ROUTE_TCL = $(PEWCAP_FLOW_DIR)/pre_route.tcl
