# Slack at one corner

read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# Check recovery and removal with setup and hold
set sta_recovery_removal_checks_enabled 1

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Report the window of the line codes after clk100
# Every code output has the same constraint, so the path of least hold slack is the earliest change
# and the path of least setup slack the latest.
set codes [get_ports {coarse_sel[*] fine_en[*] coarse_odd}]
foreach kind {min max} {
  puts "output_window $kind"
  report_checks -path_delay $kind -to $codes -format full_clock_expanded -digits 4 -group_path_count 1
}
