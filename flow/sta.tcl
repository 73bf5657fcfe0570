# Sign-off timing of the routed controller at one corner
set results $::env(FLOW_RESULTS)
set corner $::env(FLOW_CORNER)
set derate $::env(FLOW_DERATE_PCT)

# Read the corner's cells and the routed design
foreach lib $::env(FLOW_LIBS) {
  read_liberty $lib
}
read_db $results/6_final.odb
read_spef $results/6_final.spef
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]

# Derate cells and nets on both sides of every check
set late [expr {1.0 + $derate / 100.0}]
set early [expr {1.0 - $derate / 100.0}]
set_timing_derate -late $late
set_timing_derate -early $early

# Worst paths, then the figures
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "setup_slack_${corner}_ns [worst_slack -max]"
puts "hold_slack_${corner}_ns [worst_slack -min]"

# Power with the flow's default activity, at this corner
report_power
