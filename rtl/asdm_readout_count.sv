// ============================================================================
// asdm_readout_count.sv  ones count over a window of W clocks
// ============================================================================

module asdm_readout_count #(
    parameter int W = 16
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic                 ys,
    input  logic                 window_clock,
    output logic [$clog2(W)-1:0] phase,
    output logic                 window_end,
    output logic [$clog2(W):0]   ones,
    output logic                 edge_clock
);

    localparam int LOG_W = $clog2(W);

    // ------------------------------------------------------------------------
    // Window phase and edges of y
    // ------------------------------------------------------------------------
    logic ys_last;
    logic toggled;

    assign window_end = phase == LOG_W'(W - 1);
    assign toggled    = ys != ys_last;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase   <= '0;
            ys_last <= 1'b0;
        end else begin
            phase   <= phase + 1'b1;
            ys_last <= ys;
        end

    asdm_readout_gate edge_gate (
        .clk    (clk),
        .enable (toggled),
        .gated  (edge_clock)
    );

    // ------------------------------------------------------------------------
    // Ones from the phases of the edges
    // ------------------------------------------------------------------------
    // The count is kept off the full-rate clock. A window holds W times its
    // last level, plus the phases of its falls, less those of its rises.
    // The count lies in 0 to W, so sums modulo 2W give it exactly.
    logic [LOG_W:0] phases, phases_next, phases_window;

    assign phases_next = !toggled ? phases
                       : ys       ? phases - (LOG_W+1)'(phase)
                                  : phases + (LOG_W+1)'(phase);

    assign ones = phases_next - phases_window + (ys ? (LOG_W+1)'(W) : '0);

    always_ff @(posedge edge_clock or negedge rst_n)
        if (!rst_n)
            phases <= '0;
        else
            phases <= phases_next;

    always_ff @(posedge window_clock or negedge rst_n)
        if (!rst_n)
            phases_window <= '0;
        else
            phases_window <= phases_next;

endmodule
