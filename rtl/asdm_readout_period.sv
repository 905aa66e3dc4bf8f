// ============================================================================
// asdm_readout_period.sv  clocks over 64 rising edges of y
// ============================================================================

module asdm_readout_period #(
    parameter int W = 16
) (
    input  logic                 rst_n,
    input  logic                 ys,
    input  logic [$clog2(W)-1:0] phase,
    input  logic                 window_clock,
    input  logic                 edge_clock,
    output logic [15:0]          period
);

    localparam int LOG_W   = $clog2(W);
    localparam int ELAPSED = 17 - LOG_W;

    // ------------------------------------------------------------------------
    // Rising edges
    // ------------------------------------------------------------------------
    // The edge clock runs once for each edge of y, and y is high after a
    // rising one.
    logic [5:0] edges;

    always_ff @(posedge edge_clock or negedge rst_n)
        if (!rst_n)
            edges <= '0;
        else if (ys)
            edges <= edges + 1'b1;

    // ------------------------------------------------------------------------
    // Windows since the last capture
    // ------------------------------------------------------------------------
    // A capture toggles its flag, and the next window edge restarts the
    // count. A capture on a window edge itself is seen one window late, so
    // that edge is counted in. The count saturates, so a slow y reads full
    // scale rather than wrapping.
    logic               toggle, seen;
    logic [LOG_W-1:0]   start_phase;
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
    // The clocks between two captures are W times the window edges from
    // the first capture on, plus the difference of the window phases.
    logic        capture_clock;
    logic        started;
    logic [17:0] clocks;

    asdm_readout_gate capture_gate (
        .clk    (edge_clock),
        .enable (ys && edges == '0),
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
