# ------------------------------------------------------------------------------
# config.mk            Window counter settings for the stock flow
# ------------------------------------------------------------------------------
export COUNTER_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export COUNTER_ROOT     := $(abspath $(COUNTER_FLOW_DIR)/..)

# ------------------------------------------------------------------------------
# design
# ------------------------------------------------------------------------------
export DESIGN_NAME        = window_counter
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(COUNTER_ROOT)/rtl/window_counter.sv
export SDC_FILE           = $(COUNTER_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The SDC names its periods through variables, which the platform's period scan
# cannot read, so synthesis gets the PULSE period here.
export ABC_CLOCK_PERIOD_IN_PS = 60000

# ------------------------------------------------------------------------------
# corners
# ------------------------------------------------------------------------------
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.2

# ------------------------------------------------------------------------------
# floorplan and placement
# ------------------------------------------------------------------------------
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(COUNTER_FLOW_DIR)/make_tracks.tcl

# Plain fill only, because the decap cells break M1.b in the kit's deck.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ------------------------------------------------------------------------------
# clock tree
# ------------------------------------------------------------------------------
# The Liberty fanout limit of 8 binds the tree too. At 100 um between buffers
# the root drove all 16 leaves of the small core directly.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# ------------------------------------------------------------------------------
# routing
# ------------------------------------------------------------------------------
export FASTROUTE_TCL = $(COUNTER_FLOW_DIR)/fastroute.tcl
