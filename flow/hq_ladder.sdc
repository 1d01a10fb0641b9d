current_design hq_ladder

# CLOCK
# The transceiver's 32 MHz reference
set period [expr {1000.0 / 32}]
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# PORTS
# tx_en, level and rst_n are launched by the transceiver's registers on the same clock and cross
# its decode logic and the die to reach us, while the controller registers them at once. We give
# that side 40 % of the period. The outputs come straight from registers and drive the enable
# buffers of hq_bias over a long wire. The bias block samples nothing, but every enable of a step
# must settle together well inside the step, so the wire and its buffers get 40 % too. Each port
# path inside the controller keeps 60 % of the period, and no path runs straight from an input to
# an output.
set inputs [all_inputs -no_clocks]
set_input_delay -max [expr {0.4 * $period}] -clock clk $inputs
set_output_delay -max [expr {0.4 * $period}] -clock clk [all_outputs]

# A least delay of zero assumes that the transceiver's registers see the clock no later than ours,
# so that hold repair covers the skew between the two trees.
set_input_delay -min 0 -clock clk $inputs
set_output_delay -min 0 -clock clk [all_outputs]

# The outputs load a long wire to hq_bias and its first inverters.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.05 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
