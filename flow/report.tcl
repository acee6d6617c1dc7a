# one corner a session, so that no clock latency mixes the slow and fast views
set results $::env(FLOW_RESULTS)
set corner $::env(FLOW_CORNER)

read_db $results/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# constraints
# an unclocked register or an unconstrained output would drop out of the slack unseen. wclk has
# a delay bound instead of an output delay.
if {![check_setup -verbose -no_input_delay -no_clock -multiple_clock -unconstrained_endpoints -loops -generated_clocks]} {
  error "constraints leave a register unclocked or an endpoint unconstrained"
}

# paths for the log
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3
report_check_types -max_delay -min_delay -recovery -removal -max_slew -max_capacitance -max_fanout -violators

# figures
puts "$corner setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts "$corner hold_slack_ns = [format %.4f [sta::worst_slack -min]]"
