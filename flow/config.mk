# ==============================================================================
# config.mk  --  kw_ctrl in the OpenROAD flow on ihp-sg13g2
# ==============================================================================

KW_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
KW_FLOW := $(KW_ROOT)/flow
KW_LIB  := $(FLOW_HOME)/platforms/ihp-sg13g2/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = kw_ctrl
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(KW_ROOT)/rtl/kw_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(KW_FLOW)/kw_ctrl.sdc

# The stock flow unsets SDC_FILE before the clock tree stage.
export KW_SDC             = $(KW_FLOW)/kw_ctrl.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KW_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KW_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# The power ring needs a core of about 100 um on this platform.
export DIE_AREA      = 0 0 140 140
export CORE_AREA     = 20 20 120 120
export PLACE_DENSITY = 0.6
export MAKE_TRACKS   = $(KW_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(KW_FLOW)/fastroute.tcl

# ------------------------------------------------------------------------------
# Clock tree and timing repair
# ------------------------------------------------------------------------------

# Liberty's fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(KW_FLOW)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

export POST_FINAL_REPORT_TCL = $(KW_FLOW)/corner_slack.tcl

# ------------------------------------------------------------------------------
# Route and finish
# ------------------------------------------------------------------------------

# filler without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED    = 42
export NUM_CORES  = 2
