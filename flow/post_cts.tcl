# Timing repair against the built tree
# The flow has unset SDC_FILE by now; LNA_CTRL_SDC carries its path.
set ::clock_tree_built 1
source $::env(LNA_CTRL_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
