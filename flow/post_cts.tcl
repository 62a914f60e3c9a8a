# TIMING REPAIR ON THE BUILT TREE
# The stock repair after the tree is skipped and done here, so that the port delays are
# taken against the propagated clock.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
