# ------------------------------------------------------------------------------
# config.mk  OpenROAD flow settings for sar_ctrl
# ------------------------------------------------------------------------------

FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

# ---- design ------------------------------------------------------------------
export DESIGN_NAME     = sar_ctrl
export DESIGN_NICKNAME = sar_ctrl
export PLATFORM        = ihp-sg13g2
export VERILOG_FILES   = $(ROOT_DIR)/rtl/sar_ctrl.sv
export SDC_FILE        = $(FLOW_DIR)/sar_ctrl.sdc

# ---- corners -----------------------------------------------------------------
# The platform's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
export CORNERS = slow fast

# ---- floorplan ---------------------------------------------------------------
export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.60
export MAKE_TRACKS       = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL     = $(FLOW_DIR)/fastroute.tcl

# ---- clock tree and repair ---------------------------------------------------
# Liberty allows a fanout of 8, and the tree's leaves must keep to it.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
export HOLD_SLACK_MARGIN = 0.1

# ---- fill --------------------------------------------------------------------
# Decap cells placed as fill after routing break the kit's rules.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 1
