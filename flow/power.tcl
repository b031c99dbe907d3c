# Power at the typical corner

read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# Toggle every net in 10 % of cycles
# This is a vectorless estimate. The tool's own propagation from the inputs
# gives 4.5 times more, because it toggles the static register block and the
# filter state about once a cycle.
set_power_activity -input -activity 0.1
set_power_activity -global -activity 0.1
report_power -digits 4
