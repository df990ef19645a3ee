# trim_search on the stock ORFS flow, ihp-sg13g2
TRIM_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
TRIM_ROOT := $(abspath $(TRIM_FLOW)/../..)

export DESIGN_NAME = trim_search
export DESIGN_NICKNAME = trim_search
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(TRIM_ROOT)/rtl/trim_search.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(TRIM_FLOW)/constraint.sdc

# The stock flow repairs one corner unless it is given both.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05

# floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.65

# Liberty's fanout limit of 8 binds the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks miss the cells' grid, which slows the detailed router. These sit on it,
# with a lighter layer adjustment for the global router.
export MAKE_TRACKS = $(TRIM_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(TRIM_FLOW)/fastroute.tcl

# no decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# synthesis aims at the divided VCO clock, the faster of the two
export ABC_CLOCK_PERIOD_IN_PS = 2600
