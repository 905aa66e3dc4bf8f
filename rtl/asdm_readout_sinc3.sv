// ============================================================================
// asdm_readout_sinc3.sv  sinc3 decimator on the window-rate clock
// ============================================================================

module asdm_readout_sinc3 #(
    parameter int R = 16384,
    parameter int W = 16
) (
    input  logic                 window_clock,
    input  logic                 rst_n,
    input  logic [$clog2(W):0]   ones,
    input  logic                 window_start,
    output logic signed [15:0]   sample,
    output logic                 sample_valid
);

    localparam int K     = R / W;
    localparam int LOG_W = $clog2(W);
    localparam int LOG_K = $clog2(K);
    localparam int LOG_F = LOG_W + 3 * LOG_K;
    localparam int WIDTH = LOG_F + 1;

    // ------------------------------------------------------------------------
    // Integrators
    // ------------------------------------------------------------------------
    // Every register wraps modulo 2^WIDTH, which holds the filter's whole
    // range 0 to W*K^3, so the combs recover it exactly.
    logic [WIDTH-1:0] integral1, integral2, integral3;
    logic [WIDTH-1:0] integral3_next;
    logic [LOG_K-1:0] decimation;

    assign integral3_next = integral3 + integral2;

    always_ff @(posedge window_clock or negedge rst_n)
        if (!rst_n) begin
            integral1  <= '0;
            integral2  <= '0;
            integral3  <= '0;
            decimation <= '0;
        end else begin
            integral1  <= integral1 + WIDTH'(ones);
            integral2  <= integral2 + integral1;
            integral3  <= integral3_next;
            decimation <= decimation + 1'b1;
        end

    // ------------------------------------------------------------------------
    // Output-rate clocks
    // ------------------------------------------------------------------------
    // The last integral of each group is held on one clock, and the combs
    // take it one window later on another, so the subtractors see no
    // window-rate activity. The first output edge comes at the first window
    // and takes only the reset state, so the outputs are counted on the
    // hold clock.
    logic hold_clock, output_clock;

    asdm_readout_gate hold_gate (
        .clk    (window_clock),
        .enable (decimation == LOG_K'(K - 1)),
        .gated  (hold_clock)
    );

    asdm_readout_gate output_gate (
        .clk    (window_clock),
        .enable (decimation == '0),
        .gated  (output_clock)
    );

    // ------------------------------------------------------------------------
    // Held integral and output count
    // ------------------------------------------------------------------------
    logic [WIDTH-1:0] held;
    logic [1:0]       outputs;

    always_ff @(posedge hold_clock or negedge rst_n)
        if (!rst_n) begin
            held    <= '0;
            outputs <= '0;
        end else begin
            held    <= integral3_next;
            outputs <= outputs == 2'd3 ? outputs : outputs + 1'b1;
        end

    // ------------------------------------------------------------------------
    // Combs
    // ------------------------------------------------------------------------
    logic [WIDTH-1:0]   delayed1, delayed2, delayed3;
    logic [WIDTH-1:0]   comb1, comb2, comb3;
    logic signed [15:0] scaled;
    logic               settled;

    assign comb1 = held  - delayed1;
    assign comb2 = comb1 - delayed2;
    assign comb3 = comb2 - delayed3;

    asdm_readout_scale #(.LOG_F(LOG_F)) scale (
        .value  (comb3),
        .sample (scaled)
    );

    always_ff @(posedge output_clock or negedge rst_n)
        if (!rst_n) begin
            delayed1 <= '0;
            delayed2 <= '0;
            delayed3 <= '0;
            sample   <= '0;
            settled  <= 1'b0;
        end else begin
            delayed1 <= held;
            delayed2 <= comb1;
            delayed3 <= comb2;
            sample   <= scaled;
            settled  <= outputs == 2'd3;
        end

    // ------------------------------------------------------------------------
    // Valid strobe
    // ------------------------------------------------------------------------
    // Decoded rather than registered, to keep one more flip-flop off the
    // full-rate clock. It is high in the first clock of the window that
    // follows each output edge.
    assign sample_valid = settled && decimation == LOG_K'(1) && window_start;

endmodule
