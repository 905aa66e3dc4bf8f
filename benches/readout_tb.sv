// ============================================================================
// readout_tb.sv  read-out driven by the model of the macro
// ============================================================================

module readout_tb;

    timeunit 1fs;
    timeprecision 1fs;

    parameter int R = 16384;

    localparam real    COMMON_MODE = 0.1;
    localparam longint FS_PER_S    = 64'd1_000_000_000_000_000;

    real                inp, inn, vdd, iref;
    logic [3:0]         freq;
    logic [4:0]         bal;
    logic               y;
    logic               clk, rst_n;
    logic signed [15:0] sample;
    logic               sample_valid;
    logic [15:0]        period;

    asdm dut (.inp, .inn, .vdd, .freq, .bal, .iref, .y);

    asdm_readout #(.R(R)) readout (
        .clk          (clk),
        .rst_n        (rst_n),
        .y_core       (y),
        .sample       (sample),
        .sample_valid (sample_valid),
        .period       (period)
    );

    // ------------------------------------------------------------------------
    // Plusargs
    // ------------------------------------------------------------------------
    `include "plusargs.svh"

    function automatic int open_file(input string name);
        string path;
        int    file;
        if (!$value$plusargs({name, "=%s"}, path))
            $fatal(1, "readout_tb: +%s=FILE is needed", name);
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "readout_tb: cannot write '%s'", path);
        return file;
    endfunction

    int     freq_code, bal_code, sample_count;
    real    vin, amplitude, frequency, tone_step, clock_hz;
    bit     has_tone;
    longint half_period;
    int     edges, samples;

    initial begin
        if (!given("freq") || !given("bal") || !given("samples"))
            $fatal(1, "readout_tb: +freq=N, +bal=N and +samples=N are needed");
        freq_code    = integer_arg("freq");
        bal_code     = integer_arg("bal");
        sample_count = integer_arg("samples");
        if (freq_code < 0 || freq_code > 15 || bal_code < 0 || bal_code > 31)
            $fatal(1, "readout_tb: FREQ %0d or BAL %0d out of range", freq_code, bal_code);
        if (sample_count < 1)
            $fatal(1, "readout_tb: +samples=%0d is not positive", sample_count);

        has_tone = given("tone_amplitude");
        if (has_tone != given("tone_frequency"))
            $fatal(1, "readout_tb: +tone_amplitude and +tone_frequency go together");
        if (!given("vin") && !has_tone)
            $fatal(1, "readout_tb: +vin=X or +tone_amplitude=X +tone_frequency=X is needed");
        vin = given("vin") ? real_arg("vin") : 0.0;
        if (has_tone) begin
            amplitude = real_arg("tone_amplitude");
            frequency = real_arg("tone_frequency");
            tone_step = given("tone_step") ? real_arg("tone_step") : 1e-6;
            if (tone_step <= 0.0)
                $fatal(1, "readout_tb: +tone_step=%g is not positive", tone_step);
        end

        // The half period is a whole number of femtoseconds, so the clock
        // edges can be placed exactly against y's edges afterwards.
        clock_hz = given("clock_hz") ? real_arg("clock_hz") : 4.096e6;
        if (clock_hz < 1e5 || clock_hz > 1e8)
            $fatal(1, "readout_tb: +clock_hz=%g lies outside 100 kHz to 100 MHz", clock_hz);
        half_period = longint'($floor(0.5 * real'(FS_PER_S) / clock_hz + 0.5));

        edges   = open_file("edges");
        samples = open_file("samples_file");
        $fdisplay(samples, "# clock_period_fs %0d", 2 * half_period);

        wait (dut.loaded);
        vdd  = dut.vdd_fit;
        iref = dut.iref_fit;
        freq = 4'(freq_code);
        bal  = 5'(bal_code);
        drive(vin);

        // tone_amplitude is the differential peak, 10 mV for 20 mVpp
        if (has_tone)
            forever begin
                #(tone_step * 1s);
                drive(vin + amplitude * $sin(2.0 * 3.141592653589793 * frequency * $realtime / 1s));
            end
    end

    task automatic drive(input real differential);
        inp = COMMON_MODE + 0.5 * differential;
        inn = COMMON_MODE - 0.5 * differential;
    endtask

    // ------------------------------------------------------------------------
    // Clock and reset
    // ------------------------------------------------------------------------
    // Reset is released on a falling edge, so the first rising edge after
    // it is clock edge 1 of the samples file.
    initial begin
        clk   = 1'b0;
        rst_n = 1'b0;
        wait (dut.loaded);
        #(half_period);
        forever #(half_period) clk = ~clk;
    end

    initial begin
        wait (dut.loaded);
        repeat (4) @(negedge clk);
        rst_n = 1'b1;
    end

    longint clock_edges;

    always @(posedge clk)
        if (rst_n) begin
            clock_edges++;
            if (clock_edges == 1)
                $fdisplay(samples, "# first_edge_fs %0d", $time);
        end

    // ------------------------------------------------------------------------
    // Records
    // ------------------------------------------------------------------------
    logic level;
    int   written;

    initial level = 1'b0;

    always @(y)
        if (y !== level) begin
            level = y;
            $fdisplay(edges, "%0d %0d", $time, y);
        end

    // Outputs are read mid-period, clear of the rising edge that moves them.
    always @(negedge clk)
        if (rst_n && sample_valid === 1'b1) begin
            $fdisplay(samples, "%0d %0d %0d", clock_edges, sample, period);
            written++;
            if (written == sample_count) begin
                $fclose(edges);
                $fclose(samples);
                $finish(0);
            end
        end else if (rst_n && sample_valid !== 1'b0)
            $fatal(1, "readout_tb: sample_valid is %b at clock edge %0d", sample_valid,
                   clock_edges);

endmodule
