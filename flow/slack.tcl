read_liberty $env(SLACK_LIB)
read_db $env(SLACK_RESULTS)/6_final.odb
read_sdc $env(SLACK_SDC)
read_spef $env(SLACK_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

report_parasitic_annotation
puts "setup_slack_ns [sta::worst_slack -max]"
puts "hold_slack_ns [sta::worst_slack -min]"
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
