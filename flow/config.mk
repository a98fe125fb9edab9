# =============================================================================
# config.mk    stock OpenROAD flow settings for the engine
# =============================================================================

FLOW_DIR     := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(patsubst %/,%,$(dir $(FLOW_DIR)))

# -----------------------------------------------------------------------------
# Design
# -----------------------------------------------------------------------------
# Read every file of rtl/, so that new engine modules need no change here
RTL_DIR ?= $(PROJECT_ROOT)/rtl

export DESIGN_NAME        = lms_engine
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(sort $(wildcard $(RTL_DIR)/*.sv))
export SDC_FILE           = $(FLOW_DIR)/lms_engine.sdc
export SYNTH_HDL_FRONTEND = slang

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------
# Time and repair at both library corners, not the flow's single one
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

export HOLD_SLACK_MARGIN  = 0.10
export SETUP_SLACK_MARGIN = 0.10

# -----------------------------------------------------------------------------
# Floorplan and placement
# -----------------------------------------------------------------------------
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.40
export CORE_MARGIN      = 4
export MAKE_TRACKS      = $(FLOW_DIR)/make_tracks.tcl
export PDN_TCL          = $(FLOW_DIR)/pdn.tcl

# -----------------------------------------------------------------------------
# Clock tree
# -----------------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the tree's leaves too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# -----------------------------------------------------------------------------
# Routing
# -----------------------------------------------------------------------------
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill goes in after detailed routing, so leave out the decap cells, whose
# metal the routes do not avoid
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# -----------------------------------------------------------------------------
# Reports
# -----------------------------------------------------------------------------
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
