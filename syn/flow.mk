# ============================================================================
# flow.mk : OpenROAD flow settings for hb_testctrl
# ============================================================================

SYN_DIR := $(dir $(lastword $(MAKEFILE_LIST)))
PROJECT := $(abspath $(SYN_DIR)..)

# Design
export DESIGN_NAME        = hb_testctrl
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(PROJECT)/rtl/hb_testctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT)/syn/hb_testctrl.sdc

# The flow unsets SDC_FILE before clock tree synthesis, so the post-tree
# script finds the constraints under a name of its own.
export HB_SDC             = $(SDC_FILE)

# Corners
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
# The 17.5 um margin holds the platform's core ring. The cells fill about
# 40% of the core.
export DIE_AREA           = 0 0 95 95
export CORE_AREA          = 17.5 17.5 77.5 77.5
export PLACE_DENSITY      = 0.5

# Routing tracks on the cells' own grid
export MAKE_TRACKS        = $(PROJECT)/syn/flow_tracks.tcl
export FASTROUTE_TCL      = $(PROJECT)/syn/flow_fastroute.tcl

# Clock tree
# Liberty allows a fanout of 8, and the tree is held to it too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# Timing repair once the tree is built, with port budgets against it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(PROJECT)/syn/flow_post_cts.tcl
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Fill
# Decaps are left out, and the fillers go in ahead of detailed routing
# because the ones placed afterwards were not clean.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(PROJECT)/syn/flow_fill.tcl

# Corner slack report
export POST_FINAL_REPORT_TCL = $(PROJECT)/syn/flow_slack.tcl

# Pins fixed on the east edge, facing the level shifters
export IO_CONSTRAINTS     = $(PROJECT)/syn/flow_pins.tcl
