FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = cdc_counter
export DESIGN_NICKNAME = cdc_counter
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/cdc_counter.sv
export SDC_FILE = $(FLOW_DIR)constraint.sdc

# CORNERS
# The stock flow repairs one corner unless both are loaded in each session. Hold is
# repaired to 0.1 ns because the final timing extracts one RC corner for both.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.65

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the tree as well, so leaves take 8 sinks at most
# and the root gets buffers every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's tracks miss the cells' grid, so Metal1 to Metal5 get the cells' own pitches.
export MAKE_TRACKS = $(FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# FINISH
# Decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# SYNTHESIS
# The SDC sets its periods through variables, which the platform's period scan cannot read.
export ABC_CLOCK_PERIOD_IN_PS = 1600000
