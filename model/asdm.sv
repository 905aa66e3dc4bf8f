// ============================================================================
// asdm.sv  real-number model of the ASDM macro
// ============================================================================

// With PARAMS left empty, the parameter file is named by +params=FILE, so
// one compiled testbench serves every corner.
module asdm #(
    parameter string PARAMS = ""
) (
    input  real        inp,
    input  real        inn,
    input  real        vdd,
    input  logic [3:0] freq,
    input  logic [4:0] bal,
    input  real        iref,
    output logic       y
);

    timeunit 1ns;
    timeprecision 1fs;

    // ------------------------------------------------------------------------
    // Parameters of the corner
    // ------------------------------------------------------------------------
    string path;
    string corner;
    real   vdd_fit, temp_fit, iref_fit;
    real   freq_offset;
    real   up_center, up_step, down_center, down_step;
    real   ota_i0, ota_g1, ota_g2, ota_g3, ota_shift, ota_freq_offset, v_range;
    real   c3, tau_up, tau_down;
    real   trip, noise_uvrms, noise_density;
    bit    loaded;

    localparam int NAMES = 22;

    string names [0:NAMES-1] = '{
        "corner", "vdd_fit", "temp_fit", "iref_fit", "freq_offset",
        "up_center", "up_step", "down_center", "down_step",
        "ota_i0", "ota_g1", "ota_g2", "ota_g3", "ota_shift", "ota_freq_offset",
        "v_range", "c3", "tau_up", "tau_down", "trip", "noise_uvrms",
        "noise_density"};

    function automatic int slot(input string name);
        for (int k = 0; k < NAMES; k++)
            if (names[k] == name)
                return k;
        return -1;
    endfunction

    function automatic void store(input string name, input real number);
        if      (name == "vdd_fit"    ) vdd_fit     = number;
        else if (name == "temp_fit"   ) temp_fit    = number;
        else if (name == "iref_fit"   ) iref_fit    = number;
        else if (name == "freq_offset") freq_offset = number;
        else if (name == "up_center"  ) up_center   = number;
        else if (name == "up_step"    ) up_step     = number;
        else if (name == "down_center") down_center = number;
        else if (name == "down_step"  ) down_step   = number;
        else if (name == "ota_i0"     ) ota_i0      = number;
        else if (name == "ota_g1"     ) ota_g1      = number;
        else if (name == "ota_g2"     ) ota_g2      = number;
        else if (name == "ota_g3"     ) ota_g3      = number;
        else if (name == "ota_shift"  ) ota_shift   = number;
        else if (name == "ota_freq_offset") ota_freq_offset = number;
        else if (name == "v_range"    ) v_range     = number;
        else if (name == "c3"         ) c3          = number;
        else if (name == "tau_up"     ) tau_up      = number;
        else if (name == "tau_down"   ) tau_down    = number;
        else if (name == "trip"       ) trip        = number;
        else if (name == "noise_uvrms") noise_uvrms = number;
        else if (name == "noise_density") noise_density = number;
    endfunction

    // The sentinel after the value makes trailing characters ("1.2x") show
    // up as a second word, which a bare %f would silently drop.
    function automatic real parse_real(input string text, input string name, input int line_number);
        real   number;
        string rest;
        rest = "";
        if ($sscanf({text, " ;"}, "%f %s", number, rest) != 2 || rest != ";")
            $fatal(1, "asdm: %s line %0d: '%s' is not a number for %s",
                   path, line_number, text, name);
        return number;
    endfunction

    task automatic load();
        int    file;
        int    line_number;
        string line, name, text;
        bit    seen [0:NAMES-1];

        path = PARAMS;
        if (path == "" && !$value$plusargs("params=%s", path))
            $fatal(1, "asdm: no parameter file (set PARAMS or +params=FILE)");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "asdm: cannot open parameter file '%s'", path);

        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;
            name = "";
            text = "";
            if ($sscanf(line, "%s %s", name, text) < 1 || name.substr(0, 0) == "#")
                continue;
            if (slot(name) < 0)
                $fatal(1, "asdm: %s line %0d: unknown parameter '%s'", path, line_number, name);
            if (seen[slot(name)])
                $fatal(1, "asdm: %s line %0d: '%s' given twice", path, line_number, name);
            if (text == "")
                $fatal(1, "asdm: %s line %0d: '%s' has no value", path, line_number, name);
            seen[slot(name)] = 1'b1;

            if (name == "corner")
                corner = text;
            else
                store(name, parse_real(text, name, line_number));
        end
        $fclose(file);

        for (int k = 0; k < NAMES; k++)
            if (!seen[k])
                $fatal(1, "asdm: %s: parameter '%s' is missing", path, names[k]);
        if (iref_fit <= 0.0 || freq_offset <= 0.0 || ota_freq_offset <= 0.0 || v_range <= 0.0)
            $fatal(1, "asdm: %s: iref_fit, freq_offset, ota_freq_offset and v_range must be positive",
                   path);
        if (noise_density < 0.0)
            $fatal(1, "asdm: %s: noise_density must not be negative", path);
        loaded = 1'b1;
    endtask

    // ------------------------------------------------------------------------
    // Seeded noise
    // ------------------------------------------------------------------------
    // With +noise_seed=N each half period's current gains one Gaussian draw
    // of sigma sqrt(noise_density/(2*T)), the mean over the half period T of
    // a white current of that one-sided density.  The draws come from a
    // splitmix64 sequence through Box-Muller in the model's own code, so a
    // seed gives the same edges in Icarus and in Verilator.
    bit              noisy;
    longint unsigned noise_state;

    task automatic seed_noise();
        string  text, rest;
        longint seed;

        noisy = 1'b0;
        if (!$value$plusargs("noise_seed=%s", text))
            return;
        rest = "";
        if ($sscanf({text, " ;"}, "%d %s", seed, rest) != 2 || rest != ";" || seed < 0)
            $fatal(1, "asdm: +noise_seed=%s is not a whole number at or above zero", text);
        noise_state = seed;
        noisy       = 1'b1;
    endtask

    function automatic longint unsigned next_word();
        longint unsigned z;
        noise_state += 64'h9E37_79B9_7F4A_7C15;
        z = noise_state;
        z = (z ^ (z >> 30)) * 64'hBF58_476D_1CE4_E5B9;
        z = (z ^ (z >> 27)) * 64'h94D0_49BB_1331_11EB;
        return z ^ (z >> 31);
    endfunction

    // uniform on (0, 1), never 0, so that the logarithm is finite
    function automatic real uniform();
        return (real'(next_word() >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gaussian();
        real u1, u2;
        u1 = uniform();
        u2 = uniform();
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    // ------------------------------------------------------------------------
    // Currents at the start of a half period
    // ------------------------------------------------------------------------
    // p sits below the trip point while it charges and above it while it
    // discharges, so the OTA's output conductance adds ota_shift to the
    // current of either phase.
    real m, m_ota, x, i_up, i_down, i_ota, i_shift, i_charge, i_discharge, charge;

    task automatic sample();
        real v;

        m       = (freq_offset + real'(freq)) / (freq_offset + 6.0);
        m_ota   = (ota_freq_offset + real'(freq)) / (ota_freq_offset + 6.0);
        x       = iref / iref_fit;
        i_up    = x * m * (up_center   + up_step   * (real'(bal) - 16.0));
        i_down  = x * m * (down_center + down_step * (real'(bal) - 16.0));

        v       = inp - inn;
        v       = v > v_range ? v_range : v < -v_range ? -v_range : v;
        i_ota   = x * m_ota * (ota_i0 + ota_g1 * v + ota_g2 * v * v + ota_g3 * v * v * v);
        i_shift = x * m_ota * ota_shift;

        i_charge    = i_up + i_ota + i_shift;
        i_discharge = i_down - i_ota + i_shift;
        charge      = c3 * vdd + i_charge * tau_up + i_discharge * tau_down;
    endtask

    // ------------------------------------------------------------------------
    // Oscillator
    // ------------------------------------------------------------------------
    real t_low, t_high;

    // Half period on a usable current.  Its noise draw is sized on the
    // noiseless half period.
    function automatic real half_period(input string phase, input real current);
        real noise;
        if (!noisy)
            return charge / current;
        noise = $sqrt(noise_density * current / (2.0 * charge)) * gaussian();
        if (current + noise <= 0.0)
            $fatal(1, "asdm: %s current %g A with its noise %g A is not positive at %g s",
                   phase, current, noise, $realtime / 1s);
        return charge / (current + noise);
    endfunction

    // A phase without a positive current has no end, so y holds and the
    // phase is tried again when an input moves.
    function automatic bit usable(input string phase, input real current);
        if ($isunknown(freq) || $isunknown(bal))
            $error("asdm: FREQ %b or BAL %b unknown at %g s", freq, bal, $realtime / 1s);
        else if (current <= 0.0)
            $error("asdm: %s current %g A is not positive at %g s (FREQ %0d, BAL %0d, vin %g V)",
                   phase, current, $realtime / 1s, freq, bal, inp - inn);
        else
            return 1'b1;
        return 1'b0;
    endfunction

    initial begin
        y = 1'b0;
        load();
        seed_noise();

        // Inputs driven at time 0 must settle before the first sample.
        #0;

        forever begin
            sample();
            while (!usable("charge", i_charge)) begin
                @(inp or inn or vdd or freq or bal or iref);
                sample();
            end
            t_low = half_period("charge", i_charge);
            #(t_low * 1s) y = 1'b1;

            sample();
            while (!usable("discharge", i_discharge)) begin
                @(inp or inn or vdd or freq or bal or iref);
                sample();
            end
            t_high = half_period("discharge", i_discharge);
            #(t_high * 1s) y = 1'b0;
        end
    end

endmodule
