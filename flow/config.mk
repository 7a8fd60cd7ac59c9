# ==============================================================================
# config.mk  kf_encoder in the stock OpenROAD flow
# ==============================================================================

KEAFLASH_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KEAFLASH_ROOT := $(abspath $(KEAFLASH_FLOW)/..)
STDCELL_LIB   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME           = kf_encoder
export PLATFORM              = ihp-sg13g2
export VERILOG_FILES         = $(KEAFLASH_ROOT)/rtl/kf_encoder.sv
export SYNTH_HDL_FRONTEND    = slang
export SDC_FILE              = $(KEAFLASH_FLOW)/constraint.sdc
export KEAFLASH_THERM_TIMING = $(KEAFLASH_FLOW)/therm_timing.tcl

# ------------------------------------------------------------------------------
# Library corners
# ------------------------------------------------------------------------------
# Synthesis maps against the slow view, and every OpenROAD step times and
# repairs both.

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES      = $(SLOW_LIB_FILES)

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
# 16.8 um holds the platform's power ring (16.5 um) and is a whole number of
# tracks in both directions.

export CORE_UTILIZATION = 40
export CORE_MARGIN      = 16.8
export PLACE_DENSITY    = 0.6
export MAKE_TRACKS      = $(KEAFLASH_FLOW)/make_tracks.tcl

# ------------------------------------------------------------------------------
# Clock tree and repair
# ------------------------------------------------------------------------------
# Liberty limits every net to a fanout of 8, the clock too, so leaf clusters
# hold 8 sinks at most.

export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# ------------------------------------------------------------------------------
# Routing and finish
# ------------------------------------------------------------------------------
# Decap cells are left out of the fillers. Fillers go in after detailed
# routing, and decaps placed there are not clean.

export FASTROUTE_TCL = $(KEAFLASH_FLOW)/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
