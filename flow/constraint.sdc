current_design sram_march

# CLOCK
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# PORT BUDGETS
# Delays count from the mean clock arrival at the registers once the tree is built. Q comes from
# the macro up to its 5 ns clock to Q after the edge, and the macro's input latches close at the
# next rising edge.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set macro_inputs [get_ports {cen wen a[*] d[*] trim[*]}]
set tester_outputs [get_ports {fail_valid fail_code[*] fail_row[*] fail_mask[*] done}]

set_input_delay {*}$outside -max 5.0 [get_ports {q[*]}]
set_input_delay {*}$outside -min 0.0 [get_ports {q[*]}]
set_input_delay {*}$outside -max 2.0 [get_ports rst_n]
set_input_delay {*}$outside -min 0.0 [get_ports rst_n]
set_output_delay {*}$outside -max 2.0 $macro_inputs
set_output_delay {*}$outside -min 0.0 $macro_inputs
set_output_delay {*}$outside -max 2.0 $tester_outputs
set_output_delay {*}$outside -min 0.0 $tester_outputs
