FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

# DESIGN
export DESIGN_NAME = refresh_sequencer
export DESIGN_NICKNAME = refresh_sequencer
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(PROJECT_DIR)/rtl/refresh_sequencer.sv
export SYNTH_HDL_FRONTEND = slang

# The kit has no set flop. Without dfrbpq the reset-high outputs come from dfrbp Q_N, as in
# the project's own synthesis, instead of through an inverter after the flop.
export DONT_USE_CELLS = sg13g2_dfrbpq_1 sg13g2_dfrbpq_2
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# POST_CTS_TCL sources the constraints again, when SDC_FILE is no longer set.
export SEQUENCER_SDC = $(FLOW_DIR)/constraint.sdc

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
# The cells take under 1,400 um2, but the stock grid's TopMetal1 straps need a core wider
# than 50 um (PDN-0185 at 50 um), so the core is 70 um square.
export DIE_AREA = 0 0 120 120
export CORE_AREA = 25 25 95 95
export PLACE_DENSITY = 0.35
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 holds for the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# ROUTING AND FILL
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 1
