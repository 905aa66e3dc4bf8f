# ============================================================================
# asdm_readout.sdc  clocks and port budgets of the read-out
# ============================================================================

source /opt/signoff/sdc.tcl

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------
# 8.192 MHz, the highest clock of the datasheet
set clk_period 122.0703
set window     16
set decimation 16384

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# The window-rate and output-rate registers run on the latch gates'
# outputs, which pass one pulse of clk every W and every R clocks (W and
# R are the RTL's parameters).  Each gets a generated clock with exactly
# that waveform on the gate's output pin, so the timer and the power
# report see its true rate.  Clock pins only carry the two clocks, so the
# gate's enable never enters their latency.
foreach {name gate divide} [list \
        window_clk window_gate.icg $window \
        output_clk output_gate.icg $decimation] {
    create_generated_clock -name $name -source [get_ports clk] \
        -edges [list 1 2 [expr {2 * $divide + 1}]] [get_pins $gate/GCLK]
}
foreach clock {window_clk output_clk} {
    set_clock_uncertainty -setup 0.25 [get_clocks $clock]
    set_clock_uncertainty -hold  0.05 [get_clocks $clock]
}

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------
set inputs  [get_ports {rst_n y_core}]
set outputs [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 [get_ports {clk rst_n y_core}]
set_load 0.010 $outputs

# ----------------------------------------------------------------------------
# Port budgets
# ----------------------------------------------------------------------------
# The core releases rst_n and samples the outputs on the same clock, so
# each budget counts from the mean arrival of clk at the registers.
set outside [at_mean_arrival clk]
set budget  [expr {0.3 * $clk_period}]

set_input_delay  {*}$outside -max $budget [get_ports rst_n]
set_input_delay  {*}$outside -min 0.0     [get_ports rst_n]
set_output_delay {*}$outside -max $budget $outputs
set_output_delay {*}$outside -min 0.0     $outputs

# y_core comes from the modulator and is asynchronous to clk.  It only
# feeds the first stage of the two-flop synchroniser, so its path is
# bounded short to leave the second stage its resolution time, and it
# has no hold check.
set_input_delay {*}$outside 0.0 [get_ports y_core]
set_max_delay -ignore_clock_latency 5.0 -from [get_ports y_core]
set_false_path -hold -from [get_ports y_core]
