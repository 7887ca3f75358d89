# CORNERS
define_corners slow fast
read_liberty -corner slow $::env(KAZRACE_SLOW_LIB)
read_liberty -corner fast $::env(KAZRACE_FAST_LIB)

# ROUTED DESIGN
read_db $::env(KAZRACE_ODB)
set ::clock_tree_built 1
read_sdc $::env(KAZRACE_SDC)
set_propagated_clock [all_clocks]

# PARASITICS
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(KAZRACE_RCX)
write_spef $::env(KAZRACE_SPEF)
read_spef $::env(KAZRACE_SPEF)

# SLACK
puts "clocks = [llength [all_clocks]]"
foreach corner {slow fast} {
  puts "setup_$corner = [worst_slack -max -corner $corner]"
  puts "hold_$corner = [worst_slack -min -corner $corner]"
}
