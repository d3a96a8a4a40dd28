# ============================================================================
# post_cts.tcl  Timing repair against the built clock tree
# ============================================================================
set ::clock_tree_built 1
read_sdc $::env(READOUT_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
