# Self-test sequencer constraints

current_design selftest_sequencer

# Tester clock
# The tester runs clk at 1 MHz. It is constrained at 100 ns to leave a tenfold margin.
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {clk rst_n st_start}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports {hi_flag lo_flag}]
set_load 0.01 [all_outputs]

# Tester inputs
# st_start passes a two-stage synchroniser, so its delay only bounds the wire to the first stage.
# The tester is expected to change rst_n and st_start no earlier than 2 ns after the rising edge.
set_input_delay -clock clk -max 20 [get_ports {rst_n st_start}]
set_input_delay -clock clk -min 2 [get_ports {rst_n st_start}]

# Comparator flags
# The comparators decide while clk is high and hold the result in their latches until the
# next rising edge reads it, so a flag settles within the first half of the cycle. The
# earliest change is the comparator's own delay after the rising edge.
set_input_delay -clock clk -max 50 [get_ports {hi_flag lo_flag}]
set_input_delay -clock clk -min 1 [get_ports {hi_flag lo_flag}]

# Outputs to the mux, the preamps and the tester
set_output_delay -clock clk -max 20 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# Derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
