// ============================================================================
// readout_flow_tb.sv  routed read-out driven for its switching activity
// ============================================================================

`timescale 1ns / 1ps

module readout_flow_tb;

    // 4.096 MHz clock, y at 50 kHz and duty 0.5
    localparam real CLOCK_PERIOD = 1.0e3 / 4.096;
    localparam real Y_PERIOD     = 20.0e3;
    localparam int  DECIMATION   = 16384;

    logic        clk    = 1'b0;
    logic        rst_n  = 1'b0;
    logic        y_core = 1'b0;
    logic [15:0] sample;
    logic        sample_valid;
    logic [15:0] period;
    int          valid_count = 0;

    asdm_readout dut (
        .clk          (clk),
        .rst_n        (rst_n),
        .y_core       (y_core),
        .sample       (sample),
        .sample_valid (sample_valid),
        .period       (period)
    );

    always #(CLOCK_PERIOD / 2) clk = ~clk;

    // y starts off the clock's grid so that its edges drift against clk
    initial begin
        #(3.3e3);
        forever begin
            y_core = 1'b1;
            #(Y_PERIOD / 2);
            y_core = 1'b0;
            #(Y_PERIOD / 2);
        end
    end

    always @(posedge clk) if (sample_valid) begin
        valid_count <= valid_count + 1;
        $display("sample = %0d period = %0d", $signed(sample), period);
    end

    // Reset is released just after a rising edge, as the core does.  The
    // activity is recorded over one whole output period after the first
    // three, so every register of the filter has settled into its pattern.
    initial begin
        repeat (4) @(posedge clk);
        #(CLOCK_PERIOD / 4) rst_n = 1'b1;
        repeat (3 * DECIMATION) @(posedge clk);
        $dumpfile("activity.vcd");
        $dumpvars(2, dut);
        repeat (DECIMATION) @(posedge clk);
        $dumpflush;
        $display("valid samples = %0d", valid_count);
        $finish;
    end

endmodule
