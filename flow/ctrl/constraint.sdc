# ==============================================================================
# constraint.sdc   tolvan_ctrl against the modem register clock
# ==============================================================================

current_design tolvan_ctrl

set inputs  [all_inputs]
set outputs [all_outputs]

# ------------------------------------------------------------------------------
# Virtual clock
# ------------------------------------------------------------------------------

create_clock -name modem_clk -period 20.0
set_clock_uncertainty -setup 0.2  [get_clocks modem_clk]
set_clock_uncertainty -hold  0.05 [get_clocks modem_clk]

# ------------------------------------------------------------------------------
# Port budget
# ------------------------------------------------------------------------------

# The 20 ns budget is split as 8 ns in the modem before the inputs, 4 ns in this block and 8 ns after the outputs.
# Zero minimum delays leave hold to the block alone.
set_input_delay  -clock modem_clk -max 8.0 $inputs
set_input_delay  -clock modem_clk -min 0.0 $inputs
set_output_delay -clock modem_clk -max 8.0 $outputs
set_output_delay -clock modem_clk -min 0.0 $outputs

# ------------------------------------------------------------------------------
# Neighbouring logic
# ------------------------------------------------------------------------------

set_input_transition 0.15 $inputs
set_load             0.02 $outputs

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
