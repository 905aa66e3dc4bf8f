// ============================================================================
// asdm_readout.sv  time-to-digital read-out of the ASDM macro
// ============================================================================

module asdm_readout #(
    parameter int R = 16384,
    parameter int W = 64
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               y_core,
    output logic signed [15:0] sample,
    output logic               sample_valid,
    output logic [15:0]        period
);

    localparam int LOG_W = $clog2(W);

    // ------------------------------------------------------------------------
    // Parameter checks
    // ------------------------------------------------------------------------
    // The period count needs a window edge between two captures, which 64
    // rising edges of at least two clocks each give while W is 64 or less.
    generate
        if (W < 2 || W > 64 || (1 << LOG_W) != W) begin : bad_window
            $error("asdm_readout: W must be a power of two from 2 to 64");
        end
        if (R < 2 * W || (1 << $clog2(R)) != R) begin : bad_ratio
            $error("asdm_readout: R must be a power of two of at least 2*W");
        end
    endgenerate

    // ------------------------------------------------------------------------
    // Full-rate clock
    // ------------------------------------------------------------------------
    // rst_n must be released synchronously to clk by the core. The block
    // has no reset synchroniser, to keep two more flip-flops off clk.
    logic             ys;
    logic [LOG_W-1:0] phase;
    logic             window_end;
    logic [LOG_W:0]   ones;
    logic             window_clock;
    logic             edge_clock;

    asdm_readout_sync synchroniser (
        .clk    (clk),
        .rst_n  (rst_n),
        .y_core (y_core),
        .ys     (ys)
    );

    asdm_readout_count #(.W(W)) count (
        .clk          (clk),
        .rst_n        (rst_n),
        .ys           (ys),
        .window_clock (window_clock),
        .phase        (phase),
        .window_end   (window_end),
        .ones         (ones),
        .edge_clock   (edge_clock)
    );

    asdm_readout_gate window_gate (
        .clk    (clk),
        .enable (window_end),
        .gated  (window_clock)
    );

    // ------------------------------------------------------------------------
    // Window-rate and slower clocks
    // ------------------------------------------------------------------------
    asdm_readout_sinc3 #(.R(R), .W(W)) sinc3 (
        .window_clock (window_clock),
        .rst_n        (rst_n),
        .ones         (ones),
        .window_start (phase == '0),
        .sample       (sample),
        .sample_valid (sample_valid)
    );

    asdm_readout_period #(.W(W)) period_count (
        .rst_n        (rst_n),
        .ys           (ys),
        .phase        (phase),
        .window_clock (window_clock),
        .edge_clock   (edge_clock),
        .period       (period)
    );

endmodule
