# one Liberty corner a session, on the routed netlist and its extracted parasitics
set results $::env(FLOW_RESULTS)

read_liberty $::env(TIMING_LIB)
read_verilog $results/6_final.v
link_design controller
read_spef $results/6_final.spef

set ::clock_tree_built 1
source flow/controller.sdc

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
check_setup -verbose

puts "setup_slack_ns = [format %.3f [worst_slack -max]]"
puts "hold_slack_ns = [format %.3f [worst_slack -min]]"
