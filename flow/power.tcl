# ============================================================================
# power.tcl  power of the routed read-out from a simulated activity
# ============================================================================
# Run by openroad with READOUT_LIB (the typical Liberty), READOUT_RESULTS,
# READOUT_SDC, READOUT_CLOCK_MHZ, READOUT_VCD and READOUT_REPORT.

source [file join [file dirname [info script]] routed.tcl]

# The constraints hold the fastest clock of the datasheet.  The gated
# clocks follow clk, and their pins take their rates from the simulation.
create_clock -name clk -period [expr {1.0e3 / $::env(READOUT_CLOCK_MHZ)}] [get_ports clk]

read_vcd -scope readout_flow_tb/dut $::env(READOUT_VCD)
report_activity_annotation

report_power -digits 4 > $::env(READOUT_REPORT)
report_power -digits 4
