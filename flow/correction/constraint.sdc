# correction logic: one 10 MHz clock, decisions timed from their strobe edges
current_design correction

set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]

# Design values, to be replaced by the decision times measured on the converter: a
# stage's decision changes at most 5 ns (slow) and at least 1 ns (fast) after its strobe.
set decision_max 5.0
set decision_min 1.0

# odd stages and the flash strobe on the falling edge, even stages on the rising edge
set falling_inputs [get_ports {dec[0] dec[1] dec[4] dec[5] dec[8] dec[9] dec[12] dec[13] dec[14]}]
set rising_inputs [get_ports {dec[2] dec[3] dec[6] dec[7] dec[10] dec[11]}]
set_input_delay -clock clk -clock_fall -max $decision_max $falling_inputs
set_input_delay -clock clk -clock_fall -min $decision_min $falling_inputs
set_input_delay -clock clk -max $decision_max $rising_inputs
set_input_delay -clock clk -min $decision_min $rising_inputs

# The reset is released asynchronously and held for many cycles, so its path is not timed.
set_false_path -from [get_ports rst_n]

# code is read half a cycle after the rising edge
set_output_delay -clock clk -max [expr $clk_period / 2] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.01 [all_outputs]
