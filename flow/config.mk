# ----------------------------------------------------------------------------
# config.mk: britia_sar through the stock OpenROAD flow
# ----------------------------------------------------------------------------
# BRITIA_ROOT is the project's root, set by scripts/flow.tcl.
export DESIGN_NAME     = britia_sar
export DESIGN_NICKNAME = britia_sar
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(BRITIA_ROOT)/rtl/britia_sar.sv
export SDC_FILE      = $(BRITIA_ROOT)/flow/britia_sar.sdc

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

# both Liberty corners repaired, not the typical one alone
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# IHP Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid, and the router's layer adjustment
export MAKE_TRACKS   = $(BRITIA_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(BRITIA_ROOT)/flow/fastroute.tcl

# filler cells, no decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
