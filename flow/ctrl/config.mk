export PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)

export DESIGN_NAME = ctrl
export DESIGN_NICKNAME = ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/ctrl.sv
export SDC_FILE = $(PROJECT_DIR)/flow/ctrl/ctrl.sdc

# floorplan wide enough for the stock grid's TopMetal1 strap
export CORE_UTILIZATION = 15
export PLACE_DENSITY = 0.60

# timing at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# liberty's fanout limit of 8 binds the clock tree too; the tree takes no dummy load, which would
# only balance the inverted branches at the cost of a cell switching at every strobe
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 8 \
    -distance_between_buffers 100 -dont_use_dummy_load

# tracks on the cells' grid
export MAKE_TRACKS = $(PROJECT_DIR)/flow/ctrl/tracks.tcl
export FASTROUTE_TCL = $(PROJECT_DIR)/flow/ctrl/fastroute.tcl

# the strobe's waveform, which global routing drops
export POST_GLOBAL_ROUTE_TCL = $(PROJECT_DIR)/flow/ctrl/clock.tcl

# decap cells are left out, and the fill goes in before detailed routing, where it stays clean
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(PROJECT_DIR)/flow/ctrl/fill.tcl

# ngspice stalled in the phase flop at the fast corners when it was an sg13g2_dfrbpq_1
export DONT_USE_CELLS += sg13g2_dfrbpq_1 sg13g2_dfrbpq_2
