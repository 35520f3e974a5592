# ------------------------------------------------------------------------------
# config.mk  stock OpenROAD flow settings of the sequencer
# ------------------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# --- design -------------------------------------------------------------------

export DESIGN_NAME        = sequencer
export DESIGN_NICKNAME    = sequencer
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(abspath $(FLOW_DIR)/../rtl/sequencer.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# --- corners ------------------------------------------------------------------

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# --- floorplan and placement --------------------------------------------------

export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60
export MAKE_TRACKS        = $(FLOW_DIR)/tracks.tcl

# Fillers only. The flow fills after detailed routing, and decap cells placed
# that late are not clean on this kit.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

# --- clock tree and repair ----------------------------------------------------

# The Liberty fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100
export HOLD_SLACK_MARGIN  = 0.1

# --- routing ------------------------------------------------------------------

export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl

# --- reports ------------------------------------------------------------------

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl
