# Timing repair after the clock tree

# Read the constraints again, so that the port budgets count from the built tree
set ::clock_tree_built 1
source $::env(BIAR_SDC)

# repair and legalise
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
