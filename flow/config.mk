# Biar control logic on ihp-sg13g2

export DESIGN_NAME = biar_logic
export DESIGN_NICKNAME = biar_logic
export PLATFORM = ihp-sg13g2

BIAR_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
BIAR_ROOT := $(abspath $(BIAR_FLOW_DIR)/..)

# Read the RTL with slang, because the default front end rejects return inside functions
export VERILOG_FILES = $(sort $(wildcard $(BIAR_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(BIAR_FLOW_DIR)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 40000

# Time and repair both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.4

# Keep a free site beside every cell, which halves the detailed router's first-pass violations
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Move the power ring in from the die edge, because its via stacks at the edge collide with pins
export CORE_MARGIN = 25

# Keep the tree within Liberty's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Set the port budgets again against the built tree before repairing timing
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(BIAR_FLOW_DIR)/post_cts.tcl
export BIAR_SDC = $(SDC_FILE)

# Put the tracks on the cells' grid
export MAKE_TRACKS = $(BIAR_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(BIAR_FLOW_DIR)/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(BIAR_FLOW_DIR)/fill_rows.tcl
export POST_FINAL_REPORT_TCL = $(BIAR_FLOW_DIR)/corner_slack.tcl
