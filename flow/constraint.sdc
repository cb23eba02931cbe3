# ----------------------------------------------------------------------------
# constraint.sdc    Timing constraints of sirten_cal
# ----------------------------------------------------------------------------

# ============================================================================
# Clock
# ============================================================================

create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ============================================================================
# Ports
# ============================================================================

# DEC is settled by the end of the CLK high phase (read access budget 41 ns),
# and a new trim code only has to be in place for the next cycle. Both sides
# therefore get half a period, and a minimum of 0 keeps every hold check.
set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]

set_input_delay  -clock clk -max 50 $inputs
set_input_delay  -clock clk -min 0  $inputs
set_output_delay -clock clk -max 50 $outputs
set_output_delay -clock clk -min 0  $outputs

set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs
set_load 0.02 $outputs

# ============================================================================
# Derates
# ============================================================================

set_timing_derate -early 0.95
set_timing_derate -late  1.05
