current_design negpump_ctrl

# clock
set period 100.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]
set_output_delay -clock clk -max [expr 0.1 * $period] [get_ports {en ready}]
set_output_delay -clock clk -min 0.0 [get_ports {en ready}]

# The request and the reset arrive with no relation to the clock, and the
# logic accepts their release at any phase. Each gets a bound of a fifth of
# the period in place of the setup check, which keeps the clear within one
# clock of them, and no hold check.
set_input_delay -clock clk 0.0 [get_ports {request rst_n}]
set_max_delay [expr 0.2 * $period] -ignore_clock_latency -from [get_ports {request rst_n}]
set_false_path -hold -from [get_ports {request rst_n}]
