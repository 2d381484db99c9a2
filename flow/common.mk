# Stock-flow settings shared by gs_sar and gs_trim_hold on ihp-sg13g2
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(FLOW_DIR)/../rtl/$(DESIGN_NAME).sv
export SDC_FILE = $(FLOW_DIR)/$(DESIGN_NAME).sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners, so that repair sees both
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# The platform's tracks miss the cell grid (sites 0.48 um wide, rows 9 x 0.42 um high). Tracks
# on the grid and a looser global route cut gs_sar's routing from 313 s to 114 s.
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Liberty's fanout limit of 8 holds on the clock tree too. With the root buffers 100 um apart,
# gs_sar's root drove 16 sinks.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Decap cells break rule M1.b next to some cells, so fill with fillers alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 42
export NUM_CORES = 2

# The platform's `make lvs` fails as installed, so the runner stops at `make finish`.
