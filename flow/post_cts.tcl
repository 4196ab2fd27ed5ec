# Timing repair after the clock tree

# Read the constraints again so that the clock is propagated and the port delays see the tree.
set ::clock_tree_built 1
source $::env(MAJNULL_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
