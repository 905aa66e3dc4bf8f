// ============================================================================
// asdm_readout_sync.sv  two-flop synchroniser of y
// ============================================================================

module asdm_readout_sync (
    input  logic clk,
    input  logic rst_n,
    input  logic y_core,
    output logic ys
);

    logic first;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            first <= 1'b0;
            ys    <= 1'b0;
        end else begin
            first <= y_core;
            ys    <= first;
        end

endmodule
