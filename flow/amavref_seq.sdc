current_design amavref_seq

# CLOCK
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The comparator decides after STROBE rises on the falling edge, and CMP is registered on the next
# rising edge. CMP is therefore timed from the falling edge, which leaves a half-cycle path.
set_input_delay -clock clk -clock_fall -max 300 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0 [get_ports cmp]

set_output_delay -clock clk -max 200 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# RESET
# RST_N is asserted asynchronously and its release is retimed by the two-flop synchroniser, so
# release only needs a bound and no removal check.
set_max_delay -ignore_clock_latency 100 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
