# TIMING REPAIR ON THE BUILT TREE
# The flow has dropped SDC_FILE by this stage, so the SDC comes under its own name.
set ::clock_tree_built 1
source $::env(TABLE_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
