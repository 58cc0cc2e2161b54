# Timing repair on the built tree

# Read the constraints again so that the clock is propagated through the tree.
set ::clock_tree_built 1
source $::env(SENTANK_SDC)

repair_timing_helper

# Legalize repaired cells
detailed_placement
check_placement -verbose
