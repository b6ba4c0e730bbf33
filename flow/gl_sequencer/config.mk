# Sequencer flow configuration

FLOW_DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DESIGN_DIR)/../..)

export DESIGN_NAME = gl_sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/gl_sequencer.sv
export SDC_FILE = $(FLOW_DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan
# The TopMetal1 straps need about 54 um of core and the rings a 20 um margin.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 20 20 80 80

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Hold repair
# A larger margin puts a hold buffer between the two synchroniser flops.
export HOLD_SLACK_MARGIN = 0.1

# Clock tree
# Liberty's fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks and routing
export MAKE_TRACKS = $(FLOW_DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DESIGN_DIR)/fastroute.tcl

# Fill without decap cells, which break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
