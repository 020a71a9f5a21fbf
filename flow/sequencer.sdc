create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# tester pins
set inputs [list [get_ports rst_n] [get_ports test_en] [get_ports code_in*]]
set outputs [list [get_ports gain*] [get_ports strobe]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_delay -max 5.0 -clock clk $inputs
set_input_delay -min 1.0 -clock clk $inputs
set_output_delay -max 5.0 -clock clk $outputs
set_output_delay -min 0.0 -clock clk $outputs
set_load 0.02 $outputs

set_max_transition 1.5 [current_design]
