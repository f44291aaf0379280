# Timing repair on the built tree

# SDC_FILE is unset at this stage, so the SDC comes in under our own name.
set ::clock_tree_built 1
source $::env(TEST_CTRL_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
