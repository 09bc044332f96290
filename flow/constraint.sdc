# ============================================================================
# constraint.sdc
# Timing constraints for the Miyrin controller
# ============================================================================

current_design miyrin_ctrl

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------

# The tap clocks are given a 20 ns period, below the fastest ring lap
create_clock -name clk   -period 500.0 [get_ports clk]
create_clock -name tap_a -period  20.0 [get_ports {phase[1]}]
create_clock -name tap_b -period  20.0 [get_ports {phase[9]}]

# The lap counters settle a full clock period before the code register
# loads them, and their clear comes from the sequencer while the taps are
# idle, so no path between the groups needs single-cycle timing.
set_clock_groups -asynchronous -group clk -group tap_a -group tap_b

# ----------------------------------------------------------------------------
# Inputs and outputs
# ----------------------------------------------------------------------------

set_input_delay  50.0 -clock clk [all_inputs -no_clocks]
set_input_delay  50.0 -clock clk [get_ports {phase[1] phase[9]}]
set_output_delay 50.0 -clock clk [all_outputs]

# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
