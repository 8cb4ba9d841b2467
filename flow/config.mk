# ============================================================================
# config.mk   OpenROAD flow settings of the calibration logic
# ============================================================================
HATVANE_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME        = calibration
export DESIGN_NICKNAME    = calibration
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(HATVANE_FLOW)/../rtl/calibration.sv
export SDC_FILE           = $(HATVANE_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast Liberty, both repaired
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
# The platform's power ring needs a core of at least 100 um, 20 um inside the die.
export DIE_AREA           = 0 0 150 150
export CORE_AREA          = 20 20 130 130
export PLACE_DENSITY      = 0.45

# Liberty's fanout limit of 8 binds the clock tree too. At 100 um between
# buffers the small core got a single level, whose root drove 16 leaves.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 40

# tracks on the cells' grid
export MAKE_TRACKS        = $(HATVANE_FLOW)/make_tracks.tcl
export FASTROUTE_TCL      = $(HATVANE_FLOW)/fastroute.tcl

# Decap cells break rule M1.b; fill cells only.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED            = 1
