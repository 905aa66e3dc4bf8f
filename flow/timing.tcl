# ============================================================================
# timing.tcl  slack, antennas and size of the routed read-out
# ============================================================================
# Run by openroad with READOUT_LIB (one Liberty corner), READOUT_RESULTS
# (the flow's results) and READOUT_SDC.

source [file join [file dirname [info script]] routed.tcl]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Constraint coverage
# ----------------------------------------------------------------------------
set clocked {}
foreach clock [all_clocks] {
    foreach register [all_registers -clock $clock] { dict set clocked [get_full_name $register] 1 }
}
puts "unclocked_registers = [expr {[llength [all_registers]] - [dict size $clocked]}]"
check_setup -verbose

# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# ----------------------------------------------------------------------------
# Antennas, size and registers
# ----------------------------------------------------------------------------
puts "antenna_violations = [check_antennas]"

set block [ord::get_db_block]
set micron [[ord::get_db_tech] getDbUnitsPerMicron]
foreach {name box} [list core [$block getCoreArea] die [$block getDieArea]] {
    set area [expr {double([$box dx]) * [$box dy] / $micron / $micron}]
    puts "${name}_area_um2 = [format %.1f $area]"
}

# A register on a gated clock is counted on clk too, so the full-clock
# registers are those on no generated clock.
set gated {}
foreach clock [all_clocks] {
    if {[get_property $clock is_generated]} {
        foreach register [all_registers -clock $clock] { dict set gated [get_full_name $register] 1 }
    }
}
set full 0
foreach register [all_registers -clock [get_clocks clk]] {
    if {![dict exists $gated [get_full_name $register]]} { incr full }
}
puts "full_clock_flops = $full"
