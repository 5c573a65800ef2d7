export DESIGN_NAME = sbgr_trim
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/sbgr_trim.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/sbgr_trim.sdc

# four registers; the margin holds the TopMetal power ring
export DIE_AREA = 0 0 60 60
export CORE_AREA = 17.5 17.5 42.5 42.5
export PDN_TCL = $(DESIGN_DIR)/pdn.tcl

# repair against both corners, not the typical library alone
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# the Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' own grid, which the platform's miss
export MAKE_TRACKS = $(DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# decap cells break M1.b beside some cells, so the fill is plain filler
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
