export DESIGN_NAME = mode_ctrl
export DESIGN_NICKNAME = mode_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = rtl/mode_ctrl.sv
export SDC_FILE = flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
# Pins on the left and right edges met the via stacks between the rails and
# the ring, and detailed routing spent most of its time on one spacing error.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# TREE AND ROUTING
# The Liberty fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export MAKE_TRACKS = flow/make_tracks.tcl
export FASTROUTE_TCL = flow/fastroute.tcl

# filler without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
