# ============================================================================
# config.mk: ORFS settings for the encoder on sky130hd
# ============================================================================
ENCODER_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ENCODER_ROOT := $(abspath $(ENCODER_FLOW)/../..)
SKY130_LIBS  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export DESIGN_NAME   = encoder
export PLATFORM      = sky130hd
export VERILOG_FILES = $(ENCODER_ROOT)/rtl/encoder.sv
export SDC_FILE      = $(ENCODER_FLOW)/constraint.sdc

# The kit's full-adder cells take about 1 ns a stage at the slow corner, so the
# count is built from gates, with the faster adder forms that ORFS can swap in
export ADDER_MAP_FILE       :=
export SWAP_ARITH_OPERATORS  = 1
export OPENROAD_HIERARCHICAL = 1

# ORFS drops SDC_FILE before the CTS step, so the post-tree script reads this one
export ENCODER_SDC   = $(ENCODER_FLOW)/constraint.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# The kit has no Liberty at 1.71 V or -20 C, so these bound 1.71 to 1.89 V
# and -20 to 85 C. The cold slow corner is the kit's nearest to -20 C and
# 1.71 V, and the hot one bounds the slow end of the range.
export CORNERS        = slow cold fast
export SLOW_LIB_FILES = $(SKY130_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export COLD_LIB_FILES = $(SKY130_LIBS)/sky130_fd_sc_hd__ss_n40C_1v76.lib
export FAST_LIB_FILES = $(SKY130_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# ----------------------------------------------------------------------------
# Timing repair
# ----------------------------------------------------------------------------
export HOLD_SLACK_MARGIN  = 0.10
export SETUP_SLACK_MARGIN = 0.05
export TNS_END_PERCENT    = 100

# Port delays count from the mean clock arrival, which exists only once the
# tree is built, so repair runs in the post-tree script after the SDC is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(ENCODER_FLOW)/post_cts.tcl
