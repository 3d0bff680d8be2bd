current_design th_seq

# CLOCK
create_clock -name clk -period 16.667 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# rst_n asserts without a clock but must be released in step with clk, so its
# release is constrained like an input and recovery and removal are timed.
set_input_delay -clock clk -max 4.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.5 [get_ports rst_n]

# OUTPUTS
# trk and valid each drive one of the switch's clock buffers
set_load 0.01 [all_outputs]
set_output_delay -clock clk -max 4.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
