# Kilvane logic through the stock flow
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = kilvane_ctrl
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(abspath $(FLOW_DIR)../rtl/kilvane_ctrl.sv)
export SDC_FILE = $(FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Repair at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Keep the clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill with filler cells only
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Use two threads of the shared machine
export NUM_CORES = 2
