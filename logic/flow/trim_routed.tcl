# LOAD ONE CORNER
read_liberty $::env(TRIM_LIBERTY)
read_db $::env(TRIM_ODB)
read_sdc $::env(TRIM_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TRIM_SPEF)

# CHECKS
# rst_n is asynchronous, so its recovery and removal checks join setup and hold.
set sta_recovery_removal_checks_enabled 1
check_setup -verbose
report_parasitic_annotation -report_unannotated
check_antennas

# PATHS
report_checks -path_delay max -format full_clock_expanded -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap input_pins} -digits 3

# WORST SLACK
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
