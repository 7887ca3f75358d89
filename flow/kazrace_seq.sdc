current_design kazrace_seq

# CLOCK
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DRIVE AND LOAD
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# HOST PORTS
# We assume host registers on clk rising at either side, with up to 4 ns of clock to output and wiring.
set host_inputs [get_ports {reset_n test_mode start challenge[*]}]
set host_outputs [get_ports {ready done margin[*] noisy}]
set_input_delay -max 4.0 -clock clk $host_inputs
set_input_delay -min 0.5 -clock clk $host_inputs
set_output_delay -max 4.0 -clock clk $host_outputs
set_output_delay -min 0.0 -clock clk $host_outputs

# MACRO PORTS
# The race takes c and the codes at the clk fall, which comes 9 ns after the rise at 45% duty.
# We allow the macro 2 ns ahead of the fall, so they are due 7 ns after the rise.
set macro_inputs [get_ports {c[*] inj_top[*] inj_bottom[*]}]
set_output_delay -max [expr {$clk_period - 7.0}] -clock clk $macro_inputs
set_output_delay -min 0.0 -clock clk $macro_inputs

# The response settles 17.04 ns after the rise at the slow corner (race bench, CI run of afd3689),
# so 18 ns is allowed. It never moves before the race launches on the fall.
set_input_delay -max 18.0 -clock clk [get_ports response]
set_input_delay -min 9.0 -clock clk [get_ports response]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
