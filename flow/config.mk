# falran_health: the SP800-90B health logic, ORFS on ihp-sg13g2 at a 400 ns clock (2.5 MHz).
# Run by benches/flow.py (the `flow` bench), or by hand:
#   make -C $FLOW_HOME DESIGN_CONFIG=$PWD/flow/config.mk WORK_HOME=$PWD/build/flow NUM_CORES=2 finish
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = falran_health
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/falran_rct.sv $(FLOW_DIR)/../rtl/falran_apt.sv \
                      $(FLOW_DIR)/../rtl/falran_health.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# Repair at both corners of the kit's Liberty, not at the typical one only.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# 188 cells with 32 flops (the flow bench's run): 35% asked, 40% after repair and the tree;
# the platform's 17.5 um margin holds its TopMetal rings.
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# Liberty's fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid (0.48 um sites, 0.42 um in y); global routing keeps 30% of each layer back.
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fillers without decaps, placed before detailed routing (flow/pre_route.tcl), not after it.
export FILL_CELLS =
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/pre_route.tcl

# Fixed seed for the detailed router.
export OR_SEED = 1
