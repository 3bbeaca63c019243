current_design coupledpulser_seq

# 80 MHz symbol clock
create_clock -name clk -period 12.5 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# macro boundary
# sym comes from a register of the same clock in the digital front end, whose clock-to-output
# and wire take up to 4 ns. sel_a and sel_b leave 4 ns of the period for the wire to the level
# shifters. The load is a shifter's input with its wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {sym[*] pd ready18}]
set_load 0.01 [all_outputs]
set_input_delay -max 4.0 -clock clk [get_ports {sym[*]}]
set_input_delay -min 0.5 -clock clk [get_ports {sym[*]}]
set_output_delay -max 4.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# asynchronous reset inputs
# pd and ready18 are not clocked, so their hold check is dropped, and their path to the reset
# pins is bounded to half a period instead of the recovery check against one edge.
set_input_delay 0.0 -clock clk [get_ports {pd ready18}]
set_false_path -hold -from [get_ports {pd ready18}]
set_max_delay 6.25 -ignore_clock_latency -from [get_ports {pd ready18}]
