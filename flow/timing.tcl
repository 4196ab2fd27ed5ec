# Routed timing at one Liberty corner

foreach liberty $::env(TIMING_LIBERTY) {
    read_liberty $liberty
}
read_db $::env(TIMING_DATABASE)

# Extract the routed wires
# The extracted values reach the timer only through a SPEF, so it is written and read back.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(TIMING_REPORT).spef
read_spef $::env(TIMING_REPORT).spef

set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)

# Derate cells and wires by 5 %
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# Write the paths, then the summary that the reader takes
set report $::env(TIMING_REPORT)
report_parasitic_annotation -report_unannotated > $report.paths
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded \
    -fields {slew cap} -digits 4 >> $report.paths
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded \
    -fields {slew cap} -digits 4 >> $report.paths
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report.paths

set summary [open $report w]
puts $summary "corner $::env(TIMING_CORNER)"
puts $summary "setup_slack_ns [sta::format_time [sta::worst_slack_cmd max] 4]"
puts $summary "hold_slack_ns [sta::format_time [sta::worst_slack_cmd min] 4]"
close $summary
