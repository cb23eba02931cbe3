# ----------------------------------------------------------------------------
# config.mk    ORFS configuration of sirten_cal on IHP SG13G2
# ----------------------------------------------------------------------------

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LIB_DIR  := $(FLOW_HOME)/platforms/ihp-sg13g2/lib

# ============================================================================
# Design
# ============================================================================

export DESIGN_NAME   = sirten_cal
export PLATFORM      = ihp-sg13g2
export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/sirten_cal.sv)
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# ============================================================================
# Corners
# ============================================================================

# The stock libraries are characterised at their own supplies (1.08 V slow,
# 1.32 V fast, 1.2 V typical), never at the macro's 0.55 to 0.75 V, so every
# slack and power figure of this flow holds at those supplies only.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib

export HOLD_SLACK_MARGIN = 0.1

# ============================================================================
# Floorplan
# ============================================================================

# About 100 cells and 1,800 um2 after synthesis. The 17.5 um margin holds
# the platform's power ring.
export DIE_AREA      = 0 0 105 105
export CORE_AREA     = 17.5 17.5 87.5 87.5
export PLACE_DENSITY = 0.65

# ============================================================================
# Clock tree and routing
# ============================================================================

# The Liberty fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
