# Tekmel control logic on ihp-sg13g2

export TEKMEL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = tekmel_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(TEKMEL_ROOT)/rtl/tekmel_ctrl.sv
export SDC_FILE = $(TEKMEL_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Library corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Map for fmon, the fastest clock
export ABC_CLOCK_PERIOD_IN_PS = 2000

# Floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.65

# Timing repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# Clock tree
# Liberty allows a fanout of 8, on clock nets too, so leaves take at most 8 sinks.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
export MAKE_TRACKS = $(TEKMEL_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(TEKMEL_ROOT)/flow/fastroute.tcl

# Fill without decap cells
# The kit's decap cells break rule M1.b of its DRC deck, so the rows take filler cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
