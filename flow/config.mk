# ORFS design configuration of the boost controller (make flow, or flow/run.sh).
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = boost_ctrl
export DESIGN_NICKNAME = boost_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/boost_ctrl.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---- CORNERS ----
# The stock flow repairs one corner: give it both, so hold is repaired at the fast one.
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# ---- FLOORPLAN AND PLACEMENT ----
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# Pins on the top and bottom edges only. On the left and right edges their
# Metal3 wires pass the VDD ring's via stacks, and the router spent fifteen
# iterations (131 s) on one spacing violation there.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# Tracks on the cells' grid (0.48 across, 0.42 up) on Metal1 to Metal5, because
# the platform's own tracks miss it; fastroute.tcl adjusts every layer by 0.3.
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# ---- CLOCK TREE ----
# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ---- FILL ----
# Filler only, without the platform's decap cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
