# ------------------------------------------------------------------
# config.mk   ORFS design configuration of discrat_ctrl
# ------------------------------------------------------------------

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME     = discrat_ctrl
export DESIGN_NICKNAME = discrat_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/discrat_ctrl.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# Timing repair at both Liberty corners
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Liberty limits the fanout to 8, the clock tree included
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks miss the cell grid, so tracks and the global
# router's layer adjustment are set here.
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells are left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
