// ============================================================================
// asdm_readout_count.sv  ones count over a window of W clocks
// ============================================================================

module asdm_readout_count #(
    parameter int W = 16
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic                 ys,
    output logic [$clog2(W)-1:0] phase,
    output logic                 window_end,
    output logic [$clog2(W):0]   ones
);

    localparam int LOG_W = $clog2(W);

    // The register holds the first W-1 clocks of the window, and the last
    // one is added on the way out, so the count needs no extra bit.
    logic [LOG_W-1:0] partial;

    assign window_end = phase == LOG_W'(W - 1);
    assign ones       = (LOG_W+1)'(partial) + (LOG_W+1)'(ys);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase   <= '0;
            partial <= '0;
        end else begin
            phase   <= phase + 1'b1;
            partial <= window_end ? '0 : partial + LOG_W'(ys);
        end

endmodule
