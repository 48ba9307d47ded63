create_clock -name clk -period 50 [get_ports clk]

# din is the modulator's dout, set by the comparator's SR latch 25 to 28 ns after clk rises
set_input_delay -max 28 -clock clk [get_ports din]
set_input_delay -min 25 -clock clk [get_ports din]

# rst_n and the outputs: registers on the same clock
set_input_delay 10 -clock clk [get_ports rst_n]
set_output_delay 10 -clock clk [all_outputs]

# the library's units: ns and pF
set_input_transition 0.2 [all_inputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
