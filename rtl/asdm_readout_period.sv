// ============================================================================
// asdm_readout_period.sv  clocks over 64 rising edges of y
// ============================================================================

module asdm_readout_period #(
    parameter int W = 16
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic                 ys,
    input  logic [$clog2(W)-1:0] phase,
    input  logic                 window_clock,
    output logic [15:0]          period
);

    localparam int LOG_W   = $clog2(W);
    localparam int ELAPSED = 17 - LOG_W;

    // ------------------------------------------------------------------------
    // Rising edges
    // ------------------------------------------------------------------------
    logic ys_last;
    logic edge_clock;
    logic [5:0] edges;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            ys_last <= 1'b0;
        else
            ys_last <= ys;

    asdm_readout_gate edge_gate (
        .clk    (clk),
        .enable (ys && !ys_last),
        .gated  (edge_clock)
    );

    always_ff @(posedge edge_clock or negedge rst_n)
        if (!rst_n)
            edges <= '0;
        else
            edges <= edges + 1'b1;

    // ------------------------------------------------------------------------
    // Windows since the last capture
    // ------------------------------------------------------------------------
    // A capture toggles its flag, and the next window edge restarts the
    // count from there. The count saturates, so a slow y reads full scale.
    logic             toggle, seen;
    logic [LOG_W-1:0] start_phase;
    logic [ELAPSED-1:0] elapsed;

    always_ff @(posedge window_clock or negedge rst_n)
        if (!rst_n) begin
            seen    <= 1'b0;
            elapsed <= '0;
        end else if (toggle != seen) begin
            seen    <= toggle;
            elapsed <= start_phase == LOG_W'(W - 1) ? ELAPSED'(2) : ELAPSED'(1);
        end else if (elapsed != '1) begin
            elapsed <= elapsed + 1'b1;
        end

    // ------------------------------------------------------------------------
    // Capture every 64 rising edges
    // ------------------------------------------------------------------------
    // The clocks between two captures are the windows ended in between
    // times W, plus the difference of the window phases.
    logic capture_clock;
    logic started;
    logic [17:0] clocks;

    asdm_readout_gate capture_gate (
        .clk    (edge_clock),
        .enable (edges == '0),
        .gated  (capture_clock)
    );

    assign clocks = {elapsed, {LOG_W{1'b0}}} + 18'(phase) - 18'(start_phase);

    always_ff @(posedge capture_clock or negedge rst_n)
        if (!rst_n) begin
            started     <= 1'b0;
            toggle      <= 1'b0;
            start_phase <= '0;
            period      <= '0;
        end else begin
            started     <= 1'b1;
            toggle      <= ~toggle;
            start_phase <= phase;
            if (started)
                period <= clocks[17:16] != 2'b0 ? 16'hffff : clocks[15:0];
        end

endmodule
