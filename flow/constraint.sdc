# ------------------------------------------------------------------------------
# constraint.sdc   clock, ports and derates of trimctl
# ------------------------------------------------------------------------------

# The tester's trim clock runs at 100 ns. The controller is closed at 10 ns,
# the macro's fastest cycle, which leaves a wide margin.
set period   10.0
set io_share 0.2

current_design trimctl

# Clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# Ports
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.01 [all_outputs]

# sys_clk clocks no register here and only passes through the pin mux to
# m_clk, so it is timed as data like every other input.
set_input_delay  [expr {$period * $io_share}] -clock clk $inputs
set_output_delay [expr {$period * $io_share}] -clock clk [all_outputs]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05
