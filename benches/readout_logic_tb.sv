// ============================================================================
// readout_logic_tb.sv  read-out logic against a direct sinc3 reference
// ============================================================================

`timescale 1ps / 1ps

module readout_logic_tb;

    parameter int R = 1024;
    parameter int W = 16;

    localparam int     K          = R / W;
    localparam int     TAPS       = 3 * K - 2;
    localparam longint HALF       = 122_070;
    localparam longint CLOCK      = 2 * HALF;
    localparam longint Y_PERIOD   = 20_000_000;
    localparam int     SATURATED  = 65_535;
    localparam int     REPORTED   = 5;

    // ------------------------------------------------------------------------
    // Read-out and clock
    // ------------------------------------------------------------------------
    logic               clk = 1'b0;
    logic               rst_n;
    logic               y_core;
    logic signed [15:0] sample;
    logic               sample_valid;
    logic [15:0]        period;

    asdm_readout #(.R(R), .W(W)) dut (
        .clk          (clk),
        .rst_n        (rst_n),
        .y_core       (y_core),
        .sample       (sample),
        .sample_valid (sample_valid),
        .period       (period)
    );

    always #HALF clk = ~clk;

    // Rising clock edge e is at (2e + 1) * HALF.
    function automatic longint rising_time(input longint index);
        return (2 * index + 1) * HALF;
    endfunction

    function automatic longint next_rising(input longint time_ps);
        return time_ps < HALF ? 0 : (time_ps - HALF) / CLOCK + 1;
    endfunction

    // ------------------------------------------------------------------------
    // Random numbers
    // ------------------------------------------------------------------------
    longint unsigned seed = 64'd20261221;

    function automatic real uniform();
        seed = seed * 64'd6364136223846793005 + 64'd1442695040888963407;
        return real'(seed >> 11) / 9007199254740992.0;
    endfunction

    // ------------------------------------------------------------------------
    // Reference filter
    // ------------------------------------------------------------------------
    // Taps of ((1 - z^-K) / (1 - z^-1))^3, as three boxcars convolved, each
    // convolution a moving sum of K terms.
    longint taps [0:TAPS-1];
    longint full_scale;

    initial begin : tap_table
        longint stage [0:TAPS-1];
        longint sum;
        for (int j = 0; j < TAPS; j++)
            taps[j] = j == 0;
        repeat (3) begin
            sum = 0;
            for (int j = 0; j < TAPS; j++) begin
                sum += taps[j];
                if (j >= K)
                    sum -= taps[j - K];
                stage[j] = sum;
            end
            for (int j = 0; j < TAPS; j++)
                taps[j] = stage[j];
        end
        full_scale = longint'(W) * K * K * K;
    end

    function automatic longint floor_divide(input longint numerator, input longint divisor);
        longint quotient;
        quotient = numerator / divisor;
        if (numerator % divisor != 0 && numerator < 0)
            quotient -= 1;
        return quotient;
    endfunction

    function automatic int code(input longint value);
        longint scaled;
        if (full_scale >= 65536)
            scaled = floor_divide(value - full_scale / 2, full_scale / 65536);
        else
            scaled = (value - full_scale / 2) * (65536 / full_scale);
        if (scaled > 32767)
            scaled = 32767;
        if (scaled < -32768)
            scaled = -32768;
        return int'(scaled);
    endfunction

    // ------------------------------------------------------------------------
    // Counts
    // ------------------------------------------------------------------------
    int sync_mismatches     = 0;
    int valid_mismatches    = 0;
    int sample_mismatches   = 0;
    int period_mismatches   = 0;
    int unknown_outputs     = 0;
    int first_sample_misses = 0;
    int missing_cases       = 0;
    int samples             = 0;
    int first_samples       = 0;
    int held_high           = 0;
    int held_low            = 0;
    int periods             = 0;
    int periods_saturated   = 0;
    int window_edge_starts  = 0;
    int period_checks       = 0;
    int resets              = 0;
    int y_first             = 0;
    int clock_first         = 0;
    int clocks              = 0;

    // ------------------------------------------------------------------------
    // Stimulus of y
    // ------------------------------------------------------------------------
    typedef enum {HOLD_LOW, HOLD_HIGH, DUTY, TONE, CLOSE_EDGES, COUNTED} mode_type;

    mode_type mode = HOLD_LOW;
    real      duty = 0.5;
    longint   tone_start = 0;
    longint   tone_period = 1;
    int       counted_lengths [$];
    int       counted_groups [$];
    bit       counted_done = 1'b0;
    bit       holding = 1'b0;

    // An edge of y is never placed on a rising clock edge, so the order of
    // the two is always defined, except where the stimulus asks for it.
    function automatic longint off_clock(input longint time_ps);
        return (time_ps - HALF) % CLOCK == 0 ? time_ps + 1 : time_ps;
    endfunction

    task automatic move_to(input longint time_ps, input logic level);
        if (time_ps > $time)
            #(time_ps - $time);
        y_core = level;
    endtask

    // Edge one picosecond either side of a rising clock edge some clocks on.
    task automatic close_edge(input int clocks_on, input logic level);
        longint index;
        index = next_rising($time) + clocks_on;
        if (uniform() < 0.5) begin
            move_to(rising_time(index) - 1, level);
            y_first++;
        end else begin
            move_to(rising_time(index) + 1, level);
            clock_first++;
        end
    endtask

    initial begin : generator
        real    length, share;
        longint start, index;
        y_core = 1'bx;
        wait (rst_n === 1'b0);
        forever begin
            start = $time;
            case (mode)
                HOLD_LOW, HOLD_HIGH: begin
                    y_core = mode == HOLD_HIGH;
                    holding = 1'b1;
                    #(CLOCK);
                end
                DUTY, TONE: begin
                    share = mode == DUTY ? duty
                          : 0.5 + 0.3 * $sin(2.0 * 3.141592653589793
                                             * real'(start - tone_start) / real'(tone_period));
                    length = real'(Y_PERIOD) * (0.9 + 0.2 * uniform());
                    move_to(off_clock(start + longint'(share * length)), 1'b0);
                    move_to(off_clock(start + longint'(length)), 1'b1);
                end
                CLOSE_EDGES: begin
                    close_edge(4 + int'(uniform() * 100.0), 1'b0);
                    close_edge(4 + int'(uniform() * 100.0), 1'b1);
                end
                COUNTED: begin
                    // Rising edges a fixed number of clocks apart, each
                    // placed 1 ns ahead of its clock edge.
                    index = next_rising($time) + 2;
                    while (counted_lengths.size() > 0) begin
                        move_to(rising_time(index) - 1000, 1'b1);
                        move_to(rising_time(index + counted_lengths[0] / 2) - 1000, 1'b0);
                        index += counted_lengths.pop_front();
                    end
                    move_to(rising_time(index) - 1000, 1'b1);
                    move_to(rising_time(index + 40) - 1000, 1'b0);
                    counted_done = 1'b1;
                    mode = HOLD_LOW;
                end
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Bench's own synchroniser
    // ------------------------------------------------------------------------
    logic expected_first, expected_ys;

    always @(posedge clk or negedge rst_n)
        if (rst_n !== 1'b1) begin
            expected_first <= 1'b0;
            expected_ys    <= 1'b0;
        end else begin
            expected_first <= y_core;
            expected_ys    <= expected_first;
        end

    // ------------------------------------------------------------------------
    // Checks in the middle of each clock
    // ------------------------------------------------------------------------
    // Cycle n is the clock period after rising edge n, counted from the
    // edge after which reset is released.
    bit     watching = 1'b0;
    bit     released = 1'b0;
    bit     first_pending;
    longint cycle;
    int     window_ones;
    int     windows [$];
    logic   last_ys;
    int     rises;
    longint group_start;
    int     expected_period;

    task automatic restart();
        cycle           = 0;
        window_ones     = 0;
        windows         = {};
        last_ys         = 1'b0;
        rises           = 0;
        group_start     = 0;
        expected_period = 0;
        first_pending   = 1'b1;
    endtask

    function automatic longint reference(input int index);
        longint sum = 0;
        for (int j = 0; j < TAPS; j++)
            sum += taps[j] * windows[index * K + TAPS - 1 - j];
        return sum;
    endfunction

    function automatic int ones_over(input int index);
        int sum = 0;
        for (int m = index * K; m < index * K + TAPS; m++)
            sum += windows[m];
        return sum;
    endfunction

    task automatic check_sample();
        int     index, expected, ones;
        bit     due;
        due = cycle >= 3 * R + W && (cycle - W) % R == 0;
        if (sample_valid !== due) begin
            valid_mismatches++;
            if (valid_mismatches <= REPORTED)
                $display("mismatch: sample_valid %b in cycle %0d", sample_valid, cycle);
        end
        if (!(due && sample_valid === 1'b1))
            return;

        index    = int'((cycle - W) / R) - 3;
        expected = code(reference(index));
        samples++;
        if (sample !== 16'(expected)) begin
            sample_mismatches++;
            if (sample_mismatches <= REPORTED)
                $display("mismatch: sample %0d is %0d, reference %0d, cycle %0d",
                         index, sample, expected, cycle);
        end

        // The reset test allows one LSB on the first sample.
        if (first_pending) begin
            first_pending = 1'b0;
            first_samples++;
            if ($signed(sample) > expected + 1 || $signed(sample) < expected - 1)
                first_sample_misses++;
        end

        ones = ones_over(index);
        if (ones == W * TAPS) begin
            held_high++;
            if (sample !== 16'sh7fff)
                sample_mismatches++;
        end else if (ones == 0) begin
            held_low++;
            if (sample !== 16'sh8000)
                sample_mismatches++;
        end
    endtask

    task automatic check_period(input logic ys);
        period_checks++;
        if (period !== 16'(expected_period)) begin
            period_mismatches++;
            if (period_mismatches <= REPORTED)
                $display("mismatch: period %0d, count %0d, cycle %0d",
                         period, expected_period, cycle);
        end

        // A count taken in this cycle shows from the next one.
        if (ys === 1'b1 && last_ys === 1'b0) begin
            if (rises > 0 && rises % 64 == 0) begin
                periods++;
                if (cycle - group_start > SATURATED)
                    periods_saturated++;
                expected_period = cycle - group_start > SATURATED ? SATURATED
                                                                  : int'(cycle - group_start);
            end
            if (rises % 64 == 0) begin
                group_start = cycle;
                if (rises > 0 && cycle % W == W - 1)
                    window_edge_starts++;
            end
            rises++;
        end
        last_ys = ys;
    endtask

    always @(negedge clk) begin
        if (watching && ($isunknown(sample) || $isunknown(sample_valid)
                         || $isunknown(period))) begin
            unknown_outputs++;
            if (unknown_outputs <= REPORTED)
                $display("mismatch: unknown output at %0t ps", $time);
        end

        if (watching && rst_n !== 1'b1 && sample_valid !== 1'b0)
            valid_mismatches++;

        if (released && rst_n === 1'b1) begin
            clocks++;
            if (dut.ys !== expected_ys) begin
                sync_mismatches++;
                if (sync_mismatches <= REPORTED)
                    $display("mismatch: synchronised y %b, expected %b, cycle %0d",
                             dut.ys, expected_ys, cycle);
            end

            window_ones += dut.ys === 1'b1;
            if (cycle % W == W - 1) begin
                windows.push_back(window_ones);
                window_ones = 0;
            end

            check_sample();
            check_period(dut.ys);
            cycle++;
        end
    end

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    // Reset is asserted at any time and released 1 ns after a rising edge.
    task automatic reset_for(input int cycles_low);
        rst_n = 1'b0;
        released = 1'b0;
        @(posedge clk);
        watching = 1'b1;
        repeat (cycles_low) @(posedge clk);
        #1000;
        restart();
        rst_n    = 1'b1;
        released = 1'b1;
        resets++;
    endtask

    task automatic run_outputs(input real outputs);
        repeat (int'(outputs * R)) @(posedge clk);
    endtask

    // The hold starts once the generator has ended its cycle of y.
    task automatic hold(input mode_type level);
        holding = 1'b0;
        mode = level;
        wait (holding);
    endtask

    task automatic run_duty(input real value, input real outputs);
        duty = value;
        mode = DUTY;
        run_outputs(outputs);
    endtask

    initial begin
        bit quick, short_periods, slow;
        quick         = $test$plusargs("quick") != 0;
        slow          = $test$plusargs("slow") != 0;
        short_periods = slow || $test$plusargs("periods") != 0;

        // Unknown start, reset asserted between clock edges
        rst_n = 1'bx;
        #(7 * HALF + 33_333);
        reset_for(3);
        run_duty(0.5, 4.5);

        if (!quick) begin
            // Duties
            for (int step = 2; step <= 8; step++)
                run_duty(0.1 * step, 4.0);

            // Held high and low, four output periods each
            hold(HOLD_HIGH);
            run_outputs(4.0);
            hold(HOLD_LOW);
            run_outputs(4.0);
            run_duty(0.35, 2.0);

            // Slow tone, reset in the middle of it
            tone_start  = $time;
            tone_period = 40 * R * CLOCK;
            mode = TONE;
            run_outputs(17.3);
            #(uniform() * CLOCK);
            reset_for(2);
            run_outputs(24.0);

            // Edges of y and the clock a picosecond apart
            mode = CLOSE_EDGES;
            run_outputs(8.0);

            if (short_periods) begin
                // Groups of 64 periods of two to five clocks, whose ends
                // move through the window phases, then groups either side
                // of the count's limit and one long enough to wrap the
                // window count. A reset first, so that the first rise opens
                // a group.
                mode = HOLD_LOW;
                run_outputs(1.0);
                reset_for(2);
                for (int group = 0; group <= 2 * W; group++)
                    counted_groups.push_back(128 + 5 * group);
                if (slow) begin
                    counted_groups.push_back(65535);
                    counted_groups.push_back(65536);
                    counted_groups.push_back(65520);
                    counted_groups.push_back(70001);
                    counted_groups.push_back(140001);
                end
                foreach (counted_groups[group])
                    for (int k = 0; k < 64; k++)
                        counted_lengths.push_back(counted_groups[group] / 64
                                                  + (k < counted_groups[group] % 64 ? 1 : 0));
                counted_done = 1'b0;
                mode = COUNTED;
                wait (counted_done);
                repeat (8) @(posedge clk);
            end
        end

        // Cases each run must hold
        if (first_samples != resets)
            missing_cases++;
        if (!quick && (held_high == 0 || held_low == 0 || periods == 0
                       || y_first == 0 || clock_first == 0))
            missing_cases++;
        if (short_periods && window_edge_starts == 0)
            missing_cases++;
        if (slow && periods_saturated < 3)
            missing_cases++;

        $display("failures = %0d", sync_mismatches + valid_mismatches + sample_mismatches
                                   + period_mismatches + unknown_outputs
                                   + first_sample_misses + missing_cases);
        $display("sync_mismatches = %0d", sync_mismatches);
        $display("valid_mismatches = %0d", valid_mismatches);
        $display("sample_mismatches = %0d", sample_mismatches);
        $display("period_mismatches = %0d", period_mismatches);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("first_sample_misses = %0d", first_sample_misses);
        $display("missing_cases = %0d", missing_cases);
        $display("samples = %0d", samples);
        $display("first_samples = %0d", first_samples);
        $display("held_high = %0d", held_high);
        $display("held_low = %0d", held_low);
        $display("periods = %0d", periods);
        $display("periods_saturated = %0d", periods_saturated);
        $display("window_edge_starts = %0d", window_edge_starts);
        $display("period_checks = %0d", period_checks);
        $display("resets = %0d", resets);
        $display("y_first = %0d", y_first);
        $display("clock_first = %0d", clock_first);
        $display("clocks = %0d", clocks);
        $finish;
    end

endmodule
