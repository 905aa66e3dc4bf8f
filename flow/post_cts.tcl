# ============================================================================
# post_cts.tcl  constraints on the built tree, then timing repair
# ============================================================================

set ::clock_tree_built 1
read_sdc $::env(READOUT_SDC)

# ----------------------------------------------------------------------------
# Gated clocks in a two-corner session
# ----------------------------------------------------------------------------
# With both corners loaded, a generated clock carries the slow corner's
# latency up to its gate into the fast corner too, and hold repair then
# pads paths that each corner alone meets (278 buffers against 14 misses
# at the fast corner alone).  Here the gated registers are timed on clk
# itself, through the gates' clock arcs, and the constraints' exceptions
# on the gated clocks are moved onto the registers they cover.
set gated_names {window_clock edge_clock hold_clock output_clock capture_clock}
set held  [all_registers -clock [get_clocks hold_clock]]
set combs [all_registers -clock [get_clocks output_clock]]
set gated [all_registers -clock [get_clocks $gated_names]]

unset_path_exceptions -hold -from [get_clocks hold_clock] -to [get_clocks output_clock]
unset_path_exceptions -setup -from [get_ports rst_n] -to [get_clocks $gated_names]
unset_path_exceptions -hold -from [get_ports rst_n] -to [get_clocks $gated_names]
foreach name $gated_names {
    delete_generated_clock [get_clocks $name]
}

set_false_path -hold -from $held -to $combs
set_multicycle_path 2 -setup -from [get_ports rst_n] -to $gated
set_false_path -hold -from [get_ports rst_n] -to $gated

# ----------------------------------------------------------------------------
# Repair
# ----------------------------------------------------------------------------
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
