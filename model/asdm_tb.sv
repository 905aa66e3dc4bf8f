// ============================================================================
// asdm_tb.sv  plusarg-driven testbench of the ASDM model
// ============================================================================

module asdm_tb;

    timeunit 1fs;
    timeprecision 1fs;

    localparam real     COMMON_MODE = 0.1;
    localparam longint  FS_PER_S    = 64'd1_000_000_000_000_000;

    real        inp, inn, vdd, iref;
    logic [3:0] freq;
    logic [4:0] bal;
    logic       y;

    asdm dut (.inp, .inn, .vdd, .freq, .bal, .iref, .y);

    // ------------------------------------------------------------------------
    // Plusargs
    // ------------------------------------------------------------------------
    `include "plusargs.svh"

    int    freq_code, bal_code, periods;
    real   vin, amplitude, frequency, tone_step, stop;
    bit    has_vin, has_tone, has_periods, has_stop;
    string edges_path;
    int    edges;
    int    rises;
    logic  level;

    initial begin
        if (!given("freq") || !given("bal"))
            $fatal(1, "asdm_tb: +freq=N and +bal=N are needed");
        freq_code = integer_arg("freq");
        bal_code  = integer_arg("bal");
        if (freq_code < 0 || freq_code > 15 || bal_code < 0 || bal_code > 31)
            $fatal(1, "asdm_tb: FREQ %0d or BAL %0d out of range", freq_code, bal_code);

        has_vin  = given("vin");
        has_tone = given("tone_amplitude");
        if (has_tone != given("tone_frequency"))
            $fatal(1, "asdm_tb: +tone_amplitude and +tone_frequency go together");
        if (!has_vin && !has_tone)
            $fatal(1, "asdm_tb: +vin=X or +tone_amplitude=X +tone_frequency=X is needed");
        vin = has_vin ? real_arg("vin") : 0.0;
        if (has_tone) begin
            amplitude = real_arg("tone_amplitude");
            frequency = real_arg("tone_frequency");
            tone_step = given("tone_step") ? real_arg("tone_step") : 1e-6;
            if (tone_step <= 0.0)
                $fatal(1, "asdm_tb: +tone_step=%g is not positive", tone_step);
        end

        has_periods = given("periods");
        has_stop    = given("stop");
        if (!has_periods && !has_stop)
            $fatal(1, "asdm_tb: +periods=N or +stop=X is needed");
        if (has_periods)
            periods = integer_arg("periods");
        if (has_stop)
            stop = real_arg("stop");
        if ((has_periods && periods < 1) || (has_stop && stop <= 0.0))
            $fatal(1, "asdm_tb: +periods and +stop must be positive");

        if (!$value$plusargs("edges=%s", edges_path))
            $fatal(1, "asdm_tb: +edges=FILE is needed");
        edges = $fopen(edges_path, "w");
        if (edges == 0)
            $fatal(1, "asdm_tb: cannot write '%s'", edges_path);

        // The model reads its file at time 0, and its fitted supply and
        // reference are the defaults.
        wait (dut.loaded);
        vdd  = given("vdd") ? real_arg("vdd") : dut.vdd_fit;
        iref = given("iref") ? real_arg("iref") : dut.iref_fit;
        freq = 4'(freq_code);
        bal  = 5'(bal_code);
        drive(vin);

        // tone_amplitude is the differential peak, 10 mV for 20 mVpp.  The
        // tone is updated every tone_step (1 us unless given).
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
    // Edges of y and the end of the run
    // ------------------------------------------------------------------------
    initial level = 1'b0;

    always @(y)
        if (y !== level) begin
            level = y;
            $fdisplay(edges, "%0d.%015d %0d", $time / FS_PER_S, $time % FS_PER_S, y);
            if (y === 1'b1)
                rises++;
            if (has_periods && rises >= periods)
                finish();
        end

    initial begin
        wait (dut.loaded);
        if (has_stop) begin
            #(stop * 1s);
            finish();
        end
    end

    task automatic finish();
        $fclose(edges);
        $finish(0);
    endtask

endmodule
