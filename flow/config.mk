# ==========================================================================
# config.mk : ORFS design settings of the test-mode controller
# ==========================================================================
LS_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
LS_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# --------------------------------------------------------------------------
# Design
# --------------------------------------------------------------------------
export PLATFORM           = ihp-sg13g2
export DESIGN_NAME        = ls_ctrl
export DESIGN_NICKNAME    = ls_ctrl
export VERILOG_FILES      = $(LS_ROOT)/rtl/ls_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(LS_ROOT)/flow/constraint.sdc
export LS_CTRL_SDC        = $(SDC_FILE)

# 10 MHz SCK
export ABC_CLOCK_PERIOD_IN_PS = 100000

# --------------------------------------------------------------------------
# Liberty corners (VDDD 1.2 V +-10%)
# --------------------------------------------------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LS_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(LS_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(LS_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# --------------------------------------------------------------------------
# Floorplan and placement
# --------------------------------------------------------------------------
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.55
export MAKE_TRACKS      = $(LS_ROOT)/flow/make_tracks.tcl

# --------------------------------------------------------------------------
# Clock tree and timing repair
# --------------------------------------------------------------------------
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# SEN reaches the shift and count clears through an AND gate, which the
# tree builder takes for a macro sink. Matching its insertion delay put
# over 400 delay buffers into SEN's tree, so that is turned off.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
                  -distance_between_buffers $(CTS_BUF_DISTANCE) \
                  -sink_clustering_size $(CTS_CLUSTER_SIZE) \
                  -no_insertion_delay

# Timing is repaired in POST_CTS_TCL instead, once the port budgets can
# count from the built tree's mean arrival.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(LS_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1

# --------------------------------------------------------------------------
# Routing and fill
# --------------------------------------------------------------------------
# Fillers without decaps
export FASTROUTE_TCL        = $(LS_ROOT)/flow/fastroute.tcl
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export PRE_DETAIL_ROUTE_TCL = $(LS_ROOT)/flow/fill_cells.tcl

export NUM_CORES = 2
