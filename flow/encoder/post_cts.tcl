# ============================================================================
# post_cts.tcl: encoder timing repair after the clock tree
# ============================================================================

# Port budgets against the built tree
set ::clock_tree_built 1
read_sdc $::env(ENCODER_SDC)

# The SDC's set_load is timed wrongly until the parasitics are estimated again
estimate_parasitics -placement

# Repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
