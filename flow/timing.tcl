# ============================================================================
# timing.tcl  Routed slack of the readout at one library corner
# ============================================================================
# Runs under the flow's make, which sets the result folder and the lists of
# Liberty files, with READOUT_CORNER naming the one corner to load.
foreach liberty $::env([string toupper $::env(READOUT_CORNER)]_LIB_FILES) {
    read_liberty $liberty
}
read_db $::env(RESULTS_DIR)/6_final.odb

# A load set after the SPEF is timed wrongly until the SPEF is read again,
# and the SDC places its port budgets on the extracted tree, so the SPEF is
# read on both sides of the SDC. The SDC holds the 5 % derates.
read_spef $::env(RESULTS_DIR)/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(READOUT_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef

# Report
check_setup -verbose
report_parasitic_annotation
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 4
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
