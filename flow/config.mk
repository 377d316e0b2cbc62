# Pixel logic flow configuration
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = pixel_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/pixel_logic.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export PIXEL_SDC = $(SDC_FILE)
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Replace the platform's grid, whose core ring and straps need a core of
# some 60 um.
export CORE_UTILIZATION = 20
export CORE_MARGIN = 2
export PDN_TCL = $(FLOW_DIR)/pdn.tcl
export PLACE_DENSITY = 0.6

# Put the tracks on the cells' grid and lower the layer adjustment, because
# the platform's tracks miss it.
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Keep the clock tree within Liberty's fanout of 8, and repair timing only
# after the SDC is read again with the tree built.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
