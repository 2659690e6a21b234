# After the tree: constraints again with propagated clocks, then timing repair.
# ORFS has dropped SDC_FILE by this stage; BF_SDC names the same file.
set ::clock_tree_built 1
source $::env(BF_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
