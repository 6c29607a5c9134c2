FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export PLATFORM = asap7
export DESIGN_NAME = rx_logic
export DESIGN_NICKNAME = hesvar

export VERILOG_FILES = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SDC_FILE = $(FLOW_DIR)/constraints.sdc
export SYNTH_HDL_FRONTEND = slang

export ASAP7_USE_VT = LVT

# synthesis maps to the slow library; repair sees both corners
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

export CORE_UTILIZATION = 40
# spread below the platform's 0.60, which left fewer violations for the router's later passes
export PLACE_DENSITY = 0.45
export HOLD_SLACK_MARGIN = 20
# the routed timing can lose a few ps against the repair's estimate
export SETUP_SLACK_MARGIN = 30

# a free site each side of every cell, because the router's pin access on rows of abutting cells took 220
# CPU seconds at global routing and 205 again at detailed routing, against about 20 each with the gap
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
