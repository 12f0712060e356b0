# ----------------------------------------------------------------------------
# config.mk    ORFS design configuration of search_logic
# ----------------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME              = search_logic
export PLATFORM                 = ihp-sg13g2
export VERILOG_FILES            = $(abspath $(FLOW_DIR)/../rtl/search_logic.sv)
export SYNTH_HDL_FRONTEND       = slang
export SDC_FILE                 = $(FLOW_DIR)/constraint.sdc

# ============================================================================
# Floorplan
# ============================================================================

# core corner on the 0.48 um site and 0.42 um track grid
export DIE_AREA                 = 0 0 110 110
export CORE_AREA                = 19.2 18.9 90.72 90.72
export PLACE_DENSITY            = 0.5
export MAKE_TRACKS              = $(FLOW_DIR)/tracks.tcl

# An empty FASTROUTE_TCL makes the floorplan apply ROUTING_LAYER_ADJUSTMENT
# in place of the platform's 0.05.
export FASTROUTE_TCL            =
export ROUTING_LAYER_ADJUSTMENT = 0.3

export FILL_CELLS               = sg13g2_fill_1 sg13g2_fill_2

# ============================================================================
# Corners and repair
# ============================================================================

export CORNERS                  = slow fast
export SLOW_LIB_FILES           = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES           = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN        = 0.1

# ============================================================================
# Clock tree
# ============================================================================

# Liberty's fanout limit of 8 holds on the tree as well
export CTS_CLUSTER_SIZE         = 8
export CTS_BUF_DISTANCE         = 100

# Port delays count from the built tree. The SDC is read again after CTS
# and timing is repaired there, from a variable of its own because ORFS has
# erased SDC_FILE by then.
export SKIP_CTS_REPAIR_TIMING   = 1
export POST_CTS_TCL             = $(FLOW_DIR)/post_cts.tcl
export SEARCH_LOGIC_SDC         = $(FLOW_DIR)/constraint.sdc
