# Timing repair after clock tree synthesis

# Read the constraints against the built tree
set ::clock_tree_built 1
read_sdc $::env(CTRL_SDC_FILE)
estimate_parasitics -placement

# Repair and legalise
# The flow's estimates read the reset synchroniser's wide net about 30 ps
# slower than the fast corner's extraction does, so hold is repaired to the
# margin plus a guard and the routed design still meets the margin.
set hold_margin $::env(HOLD_SLACK_MARGIN)
set ::env(HOLD_SLACK_MARGIN) [format %.3f [expr {$hold_margin + $::env(HOLD_REPAIR_GUARD)}]]
repair_timing_helper
set ::env(HOLD_SLACK_MARGIN) $hold_margin
detailed_placement
check_placement -verbose
estimate_parasitics -placement
