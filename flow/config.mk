# ==============================================================================
# config.mk      npf_seq on the stock ihp-sg13g2 flow
# ==============================================================================

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME        = npf_seq
export DESIGN_NICKNAME    = npf_seq
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/npf_seq.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Corners and repair
# ------------------------------------------------------------------------------

export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.05
export TNS_END_PERCENT    = 100

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# About 130 cells (1,700 um2) fill half of a 60 um core. The platform's power
# grid needs that width for its TopMetal1 straps, and the 17.5 um margin
# holds its ring.
export DIE_AREA           = 0 0 95 95
export CORE_AREA          = 17.5 17.5 77.5 77.5
export PLACE_DENSITY      = 0.60

# Tracks on the cells' own grid (0.48 um sites, 3.78 um rows) instead of the
# platform's, which miss it and slow the router.
export MAKE_TRACKS        = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------

# Liberty's fanout limit of 8 binds the tree as well
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ------------------------------------------------------------------------------
# Fill
# ------------------------------------------------------------------------------

# No decap cells. The filler goes in before detailed routing, where it
# routes clean.
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl
