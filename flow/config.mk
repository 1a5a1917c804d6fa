export DAMROW_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME = damrow_ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(DAMROW_ROOT)/rtl/damrow_ctrl.sv
export SDC_FILE      = $(DAMROW_ROOT)/flow/damrow_ctrl.sdc
export SYNTH_CANONICALIZE_TCL = $(DAMROW_ROOT)/flow/keep.tcl

# FLOORPLAN AND PLACEMENT
# The kit's power grid needs a core at least 54 um wide for its TopMetal1 straps, far more than
# the cells need
export DIE_AREA  = 0 0 100 100
export CORE_AREA = 17.5 17.5 82.5 82.5
export PLACE_DENSITY = 0.60

# CORNERS
# Repair against both Liberty corners, with hold overfixed a little for the derated sign-off
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# CLOCK TREE
# The kit's Liberty holds every net to a fanout of 8, the clock too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# FILL WITHOUT DECAPS
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
