# Routed logic at one corner, as sign-off loads it
read_liberty $::env(WHITAP_LIBERTY)
read_db $::env(WHITAP_ODB)
read_spef $::env(WHITAP_SPEF)

# The SDC measures port budgets on the built tree, so the parasitics come first.
set ::clock_tree_built 1
read_sdc $::env(WHITAP_SDC)
set sta_recovery_removal_checks_enabled 1

check_setup -verbose
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
