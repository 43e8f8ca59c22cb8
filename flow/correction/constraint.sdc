# correction logic: one 10 MHz clock, decisions timed from their strobe edges
current_design correction

set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]

# Decision times after the strobing clock edge. The stage-cell bench with its decision buffers
# (signoff sim stagecell, 2026-12-23, schematic, decisions saved) read 1.53 to 1.66 ns at slow and
# 0.70 to 0.75 ns at fast. The maximum adds the comparator's 2 ns at 1 mV overdrive that the
# comparator_decision row allows, and the minimum keeps 0.2 ns under the fast reading.
set decision_max 5.0
set decision_min 0.5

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
