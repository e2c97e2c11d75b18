# Routed logic at typical: power from the locked run's activity, area and antenna rule
read_liberty $::env(WHITAP_LIBERTY)
read_db $::env(WHITAP_ODB)
read_spef $::env(WHITAP_SPEF)
set ::clock_tree_built 1
read_sdc $::env(WHITAP_SDC)

read_vcd -scope $::env(WHITAP_SCOPE) $::env(WHITAP_VCD)
report_activity_annotation
report_power -digits 5

report_design_area
check_antennas -verbose
