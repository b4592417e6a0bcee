# Timing repair after the tree

# Read the SDC again once the tree is built, so the port delays count from the registers' mean clock arrival
set ::clock_tree_built 1
source $::env(CONTROLLER_SDC)

# Repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
