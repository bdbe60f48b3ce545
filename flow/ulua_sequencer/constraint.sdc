current_design ulua_sequencer

# clock
set period 15.625
create_clock -name clk -period $period [get_ports clk]

# port environment
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 [all_outputs]

# io delays
# a fifth of the period on each side: the clock source and the switch drivers
# of the analog macro sit beside the block, with short wires and no pads
set_input_delay -max [expr {0.2 * $period}] -clock clk $inputs
set_input_delay -min 0 -clock clk $inputs
set_output_delay -max [expr {0.2 * $period}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
