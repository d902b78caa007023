export DESIGN_NAME = pll_ctrl
export DESIGN_NICKNAME = pll_ctrl
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
# the serial arithmetic leaves setup slack at 100 MHz, so synthesis maps for area
export ABC_AREA = 1
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export VERILOG_INCLUDE_DIRS = $(PROJECT_ROOT)/rtl
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# a site of padding either side of each cell, because detailed routing spent most of its time on Metal2 shorts
# and spacing between the pins of abutting cells
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# slow and fast repaired together, hold with a margin over the 5 % derate
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# the tree is repaired against the constraints read again with propagated clocks
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
export FLOW_SDC = $(SDC_FILE)

# the cells' fanout limit of 8 binds the tree's leaves too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# decap cells left out, since they break M1.b beside routed wires
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
