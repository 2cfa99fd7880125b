# ORFS set-up of diecal_ctrl on ihp-sg13g2

FLOW_SETUP := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = diecal_ctrl
export DESIGN_NICKNAME = diecal_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(FLOW_SETUP)/../rtl/diecal_ctrl.sv
export SDC_FILE      = $(FLOW_SETUP)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# The sign-off timing adds a 5 % derate that the flow does not see, so hold is repaired
# with a margin of 100 ps.
export HOLD_SLACK_MARGIN = 0.1

# clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
# The platform's tracks miss the cells' grid, and on them global and detailed routing took
# about twice as long.
export MAKE_TRACKS   = $(FLOW_SETUP)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_SETUP)/fastroute.tcl

# Fillers go in after detailed routing, which never sees them, so the rows take plain
# fillers only. The decap cells carry Metal1 inside the cell.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 42
