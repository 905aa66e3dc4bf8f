# ============================================================================
# routed.tcl  routed read-out with its parasitics and constraints
# ============================================================================
# Sourced by timing.tcl and power.tcl, with READOUT_LIB, READOUT_RESULTS
# and READOUT_SDC set.

read_liberty $::env(READOUT_LIB)
read_db      [file join $::env(READOUT_RESULTS) 6_final.odb]
read_spef    [file join $::env(READOUT_RESULTS) 6_final.spef]

# The constraints place the port budgets on the built tree, and the
# parasitics are read again because a load set in the SDC is timed wrongly
# until they are.
set ::clock_tree_built 1
read_sdc  $::env(READOUT_SDC)
read_spef [file join $::env(READOUT_RESULTS) 6_final.spef]
