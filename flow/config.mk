export DESIGN_NAME = coch_seq
export PLATFORM    = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(FLOW_DIR)/../rtl/coch_seq.sv
export SDC_FILE      = $(FLOW_DIR)/coch_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The flow repairs every corner it is given, so it gets the slow and the fast Liberty.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The platform's power rings take 16.5 um around the core, and its TopMetal1 straps need a core
# 54 um wide or more. 3.5 um between the rings and the die edge keeps the pins clear of the rings'
# via stacks.
export DIE_AREA  = 0 0 100 100
export CORE_AREA = 20 20 80 80
export PLACE_DENSITY = 0.5

# Tracks on the cells' grid, which the platform's own tracks miss
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fillers only, no decaps, placed before detailed routing so that the router sees them.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl
