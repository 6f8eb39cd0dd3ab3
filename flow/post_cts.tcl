# Timing repair after the clock tree
# SDC_FILE is unset in this stage, so the SDC comes under a name of its own.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
