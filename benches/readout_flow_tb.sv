// ============================================================================
// readout_flow_tb.sv  routed read-out driven for its switching activity
// ============================================================================

`timescale 1ns / 1ps

module readout_flow_tb;

    // y at 50 kHz and duty 0.5 against a 4.096 MHz clock.  Another clock
    // (+clock_mhz) scales every time of the bench, so each clock sees the
    // same activity per cycle.
    localparam real REFERENCE_MHZ = 4.096;
    localparam real Y_PERIOD      = 20.0e3;
    localparam real Y_START       = 3.3e3;
    localparam int  DECIMATION    = 16384;

    real clock_mhz    = REFERENCE_MHZ;
    real clock_period;
    real scale;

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

    initial begin
        void'($value$plusargs("clock_mhz=%f", clock_mhz));
        scale        = REFERENCE_MHZ / clock_mhz;
        clock_period = 1.0e3 / clock_mhz;
        forever #(clock_period / 2) clk = ~clk;
    end

    // y starts off the clock's grid so that its edges drift against clk
    initial begin
        #0;
        #(Y_START * scale);
        forever begin
            y_core = 1'b1;
            #(Y_PERIOD * scale / 2);
            y_core = 1'b0;
            #(Y_PERIOD * scale / 2);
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
        #(clock_period / 4) rst_n = 1'b1;
        repeat (3 * DECIMATION) @(posedge clk);
        $dumpfile("activity.vcd");
        $dumpvars(2, dut);
        repeat (DECIMATION) @(posedge clk);
        $dumpflush;
        $display("valid samples = %0d", valid_count);
        $finish;
    end

endmodule
