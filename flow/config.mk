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

# The flow times and repairs the slow and the fast corner of the supply and
# temperature range. No slow hd view lies at 1.62 V, so the slow corner is
# the 1.60 V one.
HD_LIB                    := $(or $(PDK_ROOT),/opt/pdk)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1

export CORE_UTILIZATION   = 40
export PLACE_DENSITY      = 0.60
export TNS_END_PERCENT    = 100

# Clock tree synthesis does not finish on the tap clocks, which also feed
# the decoder, so only clk gets a tree. The taps stay as driven by the
# phase latches and are still timed as clocks.
#
# The free clock has five frame-counter flops and two integrated clock
# gates at 2 MHz. The stock tree of clkbuf_16 took the controller to
# 6.94 uW in the gates bench's frame at 0.9 V, against 3.94 uW with a tree
# of clkbuf_1 (design notes, section 5). The tree is built from clkbuf_1,
# so that the hold repair of this step sees a clock latency near that of
# the single buffer that clock_root.tcl then puts in its place.
export CTS_ARGS           = -clk_nets clk -repair_clock_nets \
                            -buf_list sky130_fd_sc_hd__clkbuf_1 -root_buf sky130_fd_sc_hd__clkbuf_1 \
                            -delay_buffer_derate 0 -dont_use_dummy_load
export POST_CTS_TCL       = $(MIYRIN_ROOT)/flow/clock_root.tcl

# The ports join blocks of this IP a few microns away, so they are not
# buffered. The flow would put a clkdlybuf4s15_1 delay cell on each of 41
# ports.
export DONT_BUFFER_PORTS  = 1
