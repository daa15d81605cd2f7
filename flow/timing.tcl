# routed timing of one block at one corner, its own parasitics, 5% derate
set block   $::env(BLOCK)
set results $::env(RESULTS)
set corner  $::env(CORNER)
set libs    $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib
set lib     [dict get {slow sg13g2_stdcell_slow_1p08V_125C.lib fast sg13g2_stdcell_fast_1p32V_m40C.lib} $corner]

read_liberty $libs/$lib
read_verilog $results/6_final.v
link_design [dict get {sequencer scout_bias_sequencer hold scout_bias_hold} $block]
read_spef $::env(SPEF)

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# the block's own constraints, port budgets from the built tree at this corner
set ::clock_tree_built 1
read_sdc flow/$block.sdc
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]

check_setup -verbose
report_checks -path_delay max -group_path_count 3 -sort_by_slack -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -sort_by_slack -format full_clock_expanded -digits 3
report_check_types -violators

puts "corner = $corner"
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
