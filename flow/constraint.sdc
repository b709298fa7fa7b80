# sinc3: a 100 ns clock (10 MHz), 5% derate early and late on cells and nets, port budgets.
# Read by the flow before and after the clock tree (flow/post_cts.tcl sets ::clock_tree_built) and by
# flow/sinc3_sta.tcl, one corner at a time.
current_design sinc3

create_clock -name clk -period 100.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% derate: late paths 5% slower, early paths 5% faster, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports: driven by a four-fold buffer, outputs loaded with 10 fF (the library's unit is the pF)
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Budgets against the mean clock arrival at the registers ('-clock clk' before the tree): bit_in comes
# from the modulator's output flip-flop and rst_n from the chip's reset logic, each at most 30 ns after
# the clock and held at least 1 ns; the words and the strobe go to a register on the same clock, with
# 30 ns of the period left for the way there.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 30.0 [get_ports {bit_in rst_n}]
set_input_delay {*}$outside -min 1.0 [get_ports {bit_in rst_n}]
set_output_delay {*}$outside -max 30.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
