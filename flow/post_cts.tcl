# ============================================================================
# post_cts.tcl  constraints on the built tree, then timing repair
# ============================================================================

set ::clock_tree_built 1
read_sdc $::env(READOUT_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
