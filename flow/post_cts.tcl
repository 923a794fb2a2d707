# Timing repair after the clock tree, with port delays taken from the built tree
set ::clock_tree_built 1
source $::env(NAIKOR_SDC)
repair_timing_helper
detailed_placement
