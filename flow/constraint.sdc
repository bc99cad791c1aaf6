current_design tuner

set clk_period 25.0
create_clock -name clk -period $clk_period [get_ports clk]

# ports
# Inputs from the analog cells and the pads are synchronised or sampled long after they settle, and
# outputs only drive switch gates, so a fifth of the period is left outside the block.
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_input_delay -max [expr {0.2 * $clk_period}] -clock clk $inputs
set_input_delay -min [expr {0.04 * $clk_period}] -clock clk $inputs

set_load 0.02 [all_outputs]
set_output_delay -max [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
