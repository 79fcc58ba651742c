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

# liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' grid
export MAKE_TRACKS = $(PROJECT_DIR)/flow/ctrl/tracks.tcl
export FASTROUTE_TCL = $(PROJECT_DIR)/flow/ctrl/fastroute.tcl

# decap cells are left out, and the fill goes in before detailed routing, where it stays clean
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(PROJECT_DIR)/flow/ctrl/fill.tcl

# ngspice stalled in the phase flop at the fast corners when it was an sg13g2_dfrbpq_1
export DONT_USE_CELLS += sg13g2_dfrbpq_1 sg13g2_dfrbpq_2
