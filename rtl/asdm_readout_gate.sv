// ============================================================================
// asdm_readout_gate.sv  clock gate for the slow domains
// ============================================================================

module asdm_readout_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
    // The platform lists this cell as dont-use, so the flow lifts it for
    // these instances alone.
    sg13g2_lgcp_1 latch_and (
        .CLK  (clk),
        .GATE (enable),
        .GCLK (gated)
    );
`else
    logic enable_latched;

    always_latch
        if (!clk)
            enable_latched = enable;

    assign gated = clk & enable_latched;
`endif

endmodule
