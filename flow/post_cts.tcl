# Timing repair on the built tree

# Read the constraints again with the tree propagated
set ::clock_tree_built 1
read_sdc $::env(DESPIK_SDC)

# Repair setup and hold at both corners
estimate_parasitics -placement
repair_timing_helper

# Legalise the repaired cells
detailed_placement
check_placement -verbose
