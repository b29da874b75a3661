current_design sbpa_seq

# clock
create_clock -name clk -period 15.625 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# inputs from the radio's controller, launched just after a CLK rising edge
set_input_transition 0.2 [all_inputs]
set_input_delay -clock clk -max 2.0 [get_ports {en fccnt[*] pwr[*]}]
set_input_delay -clock clk -min 0.5 [get_ports {en fccnt[*] pwr[*]}]

# EN rises only after an edge at which the clock gate was closed, so its release of the clear
# has no removal check against that edge
set_false_path -hold -from [get_ports en] -to [get_pins -hierarchical */RESET_B]

# rst_n is asynchronous, so its release is bounded rather than timed against CLK
set_max_delay 3.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# outputs into the level shifters (thin inverter and an 8 um thick pull-down each), whose
# 4 ns delay must still fit in the period
set_load 0.03 [all_outputs]
set_output_delay -clock clk -max 4.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
