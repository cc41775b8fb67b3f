# yelta_sequencer through the kit's stock OpenROAD flow (ORFS at $FLOW_HOME), run by
# flow/sequencer_flow.py with YELTA_ROOT set to the project's root
export DESIGN_NAME = yelta_sequencer
export DESIGN_NICKNAME = yelta_sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(YELTA_ROOT)/rtl/yelta_sequencer.sv
export SDC_FILE = $(YELTA_ROOT)/flow/yelta_sequencer.sdc

# repair and report at both corners of the kit's Liberty, not only the typical one
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# eight flops: the Liberty's fanout limit of 8 binds the clock tree, so a leaf takes at most
# eight sinks, and the root is buffered every 100 um
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid, and global routing with 30% of each layer held back, which together
# cut the router's time ('signoff help closing')
export MAKE_TRACKS = $(YELTA_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(YELTA_ROOT)/flow/fastroute.tcl

# filler cells only, no decap cells ('signoff help closing', its ihp-sg13g2 part)
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# the block's own Metal4/Metal5 ring (flow/pdn.tcl) in place of the platform's chip grid, which
# does not fit a core this small; the 6 um margin holds the ring
export PDN_TCL = $(YELTA_ROOT)/flow/pdn.tcl
export CORE_MARGIN = 6

# 26 cells: 40% of the core in cells leaves the router room on a die under 50 um square
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.7
