# Sequencer flow: timing repair on the built tree
set ::clock_tree_built 1
source $::env(HINREX_SDC)            ;# SDC_FILE is unset by this step
estimate_parasitics -placement
repair_timing_helper                 ;# setup and hold, both corners, HOLD_SLACK_MARGIN
detailed_placement
check_placement -verbose
