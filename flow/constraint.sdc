# 10 MHz sampling clock; the detector decision is taken on the falling edge
current_design titrim_ctrl

set period 100.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.5 [get_clocks clk]

# Inputs come from the stage's latches half a cycle before the edge that takes them
set_input_delay 10.0 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 10.0 -clock clk [all_outputs]
set_load 0.02 [all_outputs]
