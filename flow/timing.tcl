# Routed clock logic timing at one corner

# Read the routed design
read_liberty $::env(FLOW_LIBERTY)
read_verilog $::env(FLOW_RESULTS)/6_final.v
link_design chop_clock
read_sdc $::env(FLOW_RESULTS)/6_final.sdc
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Check the constraints
# Loops left to the timer, or unclocked registers, would leave paths out of the slack.
puts "disabled edges"
report_disabled_edges
puts "constraint checks"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks

# Report the worst paths
puts "worst paths"
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

# Report the electrical checks
puts "electrical checks"
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Print the worst slacks
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
exit
