# Whitap logic through the stock ORFS flow on sg13g2_stdcell
FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export PLATFORM = ihp-sg13g2
export DESIGN_NAME = whitap_logic
export DESIGN_NICKNAME = whitap_logic

export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/whitap_logic.sdc

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# corners that the flow repairs
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# Hold is repaired on placement estimates, 100 ps past zero, so routing and small RTL changes
# keep it clear. With 50 ps the routed block's fast corner ended only 56 ps clear.
export HOLD_SLACK_MARGIN = 0.1

# The Liberty's fanout limit of 8 holds on the clock tree too, so leaves are clustered by 8
# and the root is buffered every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair runs after the tree in post_cts.tcl, where the SDC is read again, so the port
# budgets count from the built tree's mean arrival.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export WHITAP_SDC = $(SDC_FILE)

# The platform's tracks miss the cells' pin grid, which slows the router badly.
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# The decap cells are left out of the fill list because placed after routing they break the rules.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
