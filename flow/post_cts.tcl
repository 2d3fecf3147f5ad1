# Timing repair after clock tree synthesis

# Read the constraints against the built tree
set ::clock_tree_built 1
read_sdc $::env(CTRL_SDC_FILE)
estimate_parasitics -placement

# Repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
estimate_parasitics -placement
