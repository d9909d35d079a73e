# Timing repair after the clock tree

# Read the constraints again so that they see the built tree
set ::clock_tree_built 1
read_sdc $::env(BAND_SEARCH_SDC)

# Repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
