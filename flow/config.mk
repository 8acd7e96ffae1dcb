# DESIGN
SCHWA_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = schwa_cal
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(SCHWA_FLOW)/../rtl/schwa_cal.sv
export SDC_FILE = $(SCHWA_FLOW)/schwa_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The power ring needs a core of 100 um or more, 20 um inside the die.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.6
export IO_CONSTRAINTS = $(SCHWA_FLOW)/pins.tcl
export PLACE_PINS_ARGS = -min_distance 4

# ROUTING
# The platform's tracks miss the cells' grid. FASTROUTE_TCL is emptied so
# that ROUTING_LAYER_ADJUSTMENT replaces its 0.05.
export MAKE_TRACKS = $(SCHWA_FLOW)/tracks.tcl
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# FILL
# Decap cells break rule M1.b of the kit's DRC.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# RUN
export NUM_CORES = 2
export OR_SEED = 1
