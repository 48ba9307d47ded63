create_clock -name clk -period 50 [get_ports clk]

# din comes from the modulator's latch, the outputs go to registers on the same clock
set_input_delay 10 -clock clk [all_inputs -no_clocks]
set_output_delay 10 -clock clk [all_outputs]

# the library's units: ns and pF
set_input_transition 0.2 [all_inputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
