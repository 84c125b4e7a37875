# ==============================================================================
# config.mk  ORFS configuration of tune_reg on ihp-sg13g2
# ==============================================================================

TUNE_REG_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_HOME  := $(abspath $(TUNE_REG_HOME)/../..)

export DESIGN_NAME        = tune_reg
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_HOME)/rtl/tune_reg.sv
export SDC_FILE           = $(TUNE_REG_HOME)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---- corners -----------------------------------------------------------------
# The stock flow repairs one corner unless both are named here.
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1

# ---- floorplan ---------------------------------------------------------------
# The platform's power grid needs a core at least 54 um wide for its
# TopMetal1 straps, far more than the cells fill.
export DIE_AREA           = 0 0 100 100
export CORE_AREA          = 17.5 17.5 82.5 82.5
export PLACE_DENSITY      = 0.6

# The platform's tracks miss the cells' grid, which slows the router.
export MAKE_TRACKS        = $(TUNE_REG_HOME)/make_tracks.tcl
export FASTROUTE_TCL      = $(TUNE_REG_HOME)/fastroute.tcl

# ---- clock tree --------------------------------------------------------------
# Liberty's fanout limit of 8 binds the tree as well.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ---- fill --------------------------------------------------------------------
# The fill is placed after detailed routing, so the decap cells that the
# platform lists are left out of it.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

# ---- checks ------------------------------------------------------------------
export KLAYOUT_DRC_FILE   = $(PLATFORM_DIR)/drc/sg13g2_maximal.lydrc
