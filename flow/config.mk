# ============================================================================
# config.mk
# OpenROAD flow settings for the Miyrin controller
# ============================================================================

MIYRIN_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME        = miyrin_ctrl
export DESIGN_NICKNAME    = miyrin_ctrl
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(MIYRIN_ROOT)/rtl/miyrin_ctrl.sv
export SDC_FILE           = $(MIYRIN_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60
export TNS_END_PERCENT    = 100

# Clock tree synthesis does not finish on the tap clocks, which also feed
# the decoder, so only clk gets a tree. The taps stay as driven by the
# phase latches and are still timed as clocks.
export CTS_ARGS           = -clk_nets clk -sink_clustering_enable -repair_clock_nets
