# Timing repair after the tree

# Read the constraints again with the tree built, so that the clock is
# propagated. SDC_FILE is erased before this stage, so PEWCAP_SDC names it.
set ::clock_tree_built 1
source $::env(PEWCAP_SDC)

# Repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
