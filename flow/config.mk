# ============================================================================
# config.mk : ORFS configuration of begal_seq on sg13g2_stdcell
# ============================================================================
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

# design
export DESIGN_NAME     = begal_seq
export DESIGN_NICKNAME = begal_seq
export PLATFORM        = ihp-sg13g2
export VERILOG_FILES   = $(FLOW_DIR)/../rtl/begal_seq.sv
export SDC_FILE        = $(FLOW_DIR)/begal_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both Liberty corners, with margin for the sign-off derate
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# floorplan: about 30 flops, fixed die
export DIE_AREA  = 0 0 110 110
export CORE_AREA = 22.5 22.5 87.5 87.5
export PLACE_DENSITY = 0.5

# tracks on the cells' grid, lighter global routing
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Liberty fanout limit 8 binds the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# no decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
