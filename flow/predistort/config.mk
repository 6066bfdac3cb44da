export DESIGN_NAME = predistort
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES        = $(PROJECT_ROOT)/rtl/predistort.sv
export VERILOG_INCLUDE_DIRS = $(PROJECT_ROOT)/rtl
export SDC_FILE             = $(PROJECT_ROOT)/flow/predistort/constraint.sdc
export SYNTH_HDL_FRONTEND   = slang

# TIMING CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.6

# Two sites of padding beside every cell ease pin access on Metal2 around the table
# registers and their multiplexers: detailed routing then starts from fewer shorts and
# takes about half the time. Four sites leave detailed placement no legal solution.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2

# The platform's tracks miss the cell grid, so the range controller's remade tracks and
# layer adjustment serve here too.
export MAKE_TRACKS   = $(PROJECT_ROOT)/flow/range_ctrl/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/range_ctrl/fastroute.tcl

# CLOCK TREE
# Liberty limits every net to a fanout of 8, the clock tree included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Decap cells placed before detailed routing break it, so filler only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# metal density fill, so the density rules hold on the block
export USE_FILL = 1
