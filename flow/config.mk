# ============================================================================
# config.mk   ORFS settings of the encoder
# ============================================================================

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME        = latif_encoder
export DESIGN_NICKNAME    = latif_encoder
export PLATFORM           = ihp-sg13g2

export LATIF_FLOW         := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES      = $(LATIF_FLOW)../rtl/latif_encoder.sv
export SDC_FILE           = $(LATIF_FLOW)latif_encoder.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# The stock flow repairs one corner unless both are given.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.5

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION   = 30
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(LATIF_FLOW)make_tracks.tcl

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------

# Liberty's fanout limit of 8 binds the clock tree as well.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ----------------------------------------------------------------------------
# Routing and fill
# ----------------------------------------------------------------------------

export FASTROUTE_TCL      = $(LATIF_FLOW)fastroute.tcl

# Decap cells inserted after detailed routing are left out, since they have
# not been shown clean there.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
