# ------------------------------------------------------------------------------
# config.mk    OpenROAD flow settings of the sequencer
# ------------------------------------------------------------------------------

FLOW_DIR := $(dir $(lastword $(MAKEFILE_LIST)))
ROOT     := $(abspath $(FLOW_DIR)..)
LIBERTY  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = sequencer
export DESIGN_NICKNAME    = sequencer
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(ROOT)/rtl/sequencer.sv
export SDC_FILE           = $(ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The platform's power ring needs a core of 100 um or more, 20 um inside the
# die, so the block is far larger than its few dozen cells.

export DIE_AREA      = 0 0 140 140
export CORE_AREA     = 20 20 120 120
export PLACE_DENSITY = 0.30
export MAKE_TRACKS   = $(ROOT)/flow/make_tracks.tcl

# Fill cells alone, because the decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ------------------------------------------------------------------------------
# Clock tree and repair
# ------------------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the clock tree too

export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

export FASTROUTE_TCL = $(ROOT)/flow/fastroute.tcl

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

export NUM_CORES = 2
export OR_SEED   = 17
