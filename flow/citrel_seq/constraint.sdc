# citrel sequencer constraints

set period 1000.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

# port environment
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# en and biasok assert the reset at any time and are released through the
# two-flop synchroniser, so no clock edge bounds them.
set_false_path -from [get_ports {en biasok}]

# outputs feed the analog channel
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
