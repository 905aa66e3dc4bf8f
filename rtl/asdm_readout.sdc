# ============================================================================
# asdm_readout.sdc  clocks and port budgets of the read-out
# ============================================================================

source /opt/signoff/sdc.tcl

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------
# 8.192 MHz, the highest clock of the datasheet
set clk_period 122.0703

create_clock -name clk -period $clk_period [get_ports clk]

# The slow domains run on the outputs of latch clock gates, two of them
# behind another gate.  Each output gets a combinational generated clock
# whose master is the clock at the gate's input, so every latency is traced
# through the gates' clock arcs alone and paths between domains are timed
# as single-cycle paths of clk.  The edge clock follows y's edges, so it
# has no fixed rate.
foreach {name gate master} {
    window_clock  window_gate.latch_and                clk
    edge_clock    count.edge_gate.latch_and            clk
    hold_clock    sinc3.hold_gate.latch_and            window_clock
    output_clock  sinc3.output_gate.latch_and          window_clock
    capture_clock period_count.capture_gate.latch_and  edge_clock
} {
    create_generated_clock -name $name -combinational \
        -source [get_pins $gate/CLK] -master_clock $master [get_pins $gate/GCLK]
}

set_clock_uncertainty -setup 0.25 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# The hold gate opens on the last window of each output period and the
# output gate on the next, never on the same edge, so the combs take the
# held integral and output count a whole window after they change.  Those
# paths have no hold check, and their setup check keeps one clk period.
set_false_path -hold -from [get_clocks hold_clock] -to [get_clocks output_clock]

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------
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

# No gated clock pulses in reset or in the clock after its release.  The
# window and edge gates take their enables from registers held in reset,
# so the window clock first fires W clocks after the release and the edge
# clock two clocks after it at the earliest, and the other gates are fed
# by those two.  The release therefore has two clocks of recovery at the
# gated registers and no removal check there.
set gated_clocks [get_clocks {window_clock edge_clock hold_clock output_clock capture_clock}]
set_multicycle_path 2 -setup -from [get_ports rst_n] -to $gated_clocks
set_false_path -hold -from [get_ports rst_n] -to $gated_clocks

# y_core comes from the modulator and is asynchronous to clk.  It only
# feeds the first stage of the two-flop synchroniser, so its path is
# bounded short to leave the second stage its resolution time, and it
# has no hold check.
set_input_delay {*}$outside 0.0 [get_ports y_core]
set_max_delay -ignore_clock_latency 5.0 -from [get_ports y_core]
set_false_path -hold -from [get_ports y_core]
