# Timing repair after the tree

# The port delays count from the registers' mean clock arrival, which exists only now.
set ::clock_tree_built 1
source $::env(BAGRA_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
