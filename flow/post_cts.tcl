# Timing repair after the clock tree

# The flow has unset SDC_FILE by now, so the path comes under a name of our own.
set ::clock_tree_built 1
read_sdc $::env(WHITAP_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
