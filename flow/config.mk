# ============================================================================
# config.mk   OpenROAD flow settings of the sequencer
# ============================================================================
SEQ_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SEQ_ROOT := $(abspath $(SEQ_FLOW)/..)
SEQ_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export DESIGN_NAME         = seq
export PLATFORM            = sky130hd
export VERILOG_FILES       = $(SEQ_ROOT)/build/seq/seq.v
export SYNTH_NETLIST_FILES = $(SEQ_ROOT)/build/seq/seq.v
export SDC_FILE            = $(SEQ_FLOW)/seq.sdc

# ----------------------------------------------------------------------------
# Corners and repair
# ----------------------------------------------------------------------------
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(SEQ_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(SEQ_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The die spans three met4 and met5 stripe pitches of the stock grid.
export DIE_AREA  = 0 0 80 80
export CORE_AREA = 10 10 70 70

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------
export POST_FINAL_REPORT_TCL = $(SEQ_FLOW)/corners.tcl
