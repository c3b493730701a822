// NAHLA receive chain at 2.44 GHz as a real-number model, cut at G1 into
// the passive input network and a two-stage amplifier whose stages are
// memoryless tanh laws, each with the third-order term of its two-tone
// block run. Each block's noise enters as available noise power referred
// to the source, and the detector maps the averaged RFOUT power to the
// ATEST level. Parameters come from a file of "name value" lines given as
// +nahla_params=FILE, and a missing, unknown, repeated or unreadable entry
// stops the run.

`timescale 1ps / 1fs

module nahla_chain (
    input  real rfin,     // source EMF behind 50 ohm, V
    output real g1,       // gate of M1, V
    output real d1,       // stage 1 drain, V
    output real rfout,    // into 50 ohm, V
    output real atest     // detector mode level, V
);
    localparam real R0 = 50.0;
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real T0 = 290.0;

    // Parameters, in the order of the file's names below
    localparam int COUNT = 11;
    real parameter_value [0:COUNT-1];
    bit  parameter_seen [0:COUNT-1];
    bit  ready = 0;

    real input_gain, input_noise_w_hz, amplifier_noise_w_hz;
    real stage1_gain, stage1_c3, stage2_gain, stage2_c3;
    real stage1_knee, stage2_knee;
    real det_v0, det_slope_v_w, det_psat_w, det_tau_s;

    string parameter_name [0:COUNT-1] = '{
        "input_gain", "input_noise_w_hz", "amplifier_noise_w_hz",
        "stage1_gain", "stage1_c3", "stage2_gain", "stage2_c3",
        "det_v0", "det_slope_v_w", "det_psat_w", "det_tau_s"};

    function automatic int parameter_index(string name);
        for (int i = 0; i < COUNT; i++)
            if (parameter_name[i] == name)
                return i;
        return -1;
    endfunction

    // Parameter file
    initial begin : load
        string path, line, name, rest;
        int file, fields, index, number;
        real value;

        for (int i = 0; i < COUNT; i++) parameter_seen[i] = 0;
        if (!$value$plusargs("nahla_params=%s", path))
            $fatal(1, "nahla_chain: no parameter file, give +nahla_params=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "nahla_chain: cannot open the parameter file %s", path);

        number = 0;
        while ($fgets(line, file) != 0) begin
            number++;
            name = "";
            rest = "";
            fields = $sscanf(line, "%s %f %s", name, value, rest);
            if (fields <= 0 || name.substr(0, 0) == "#")
                continue;
            if (fields != 2)
                $fatal(1, "nahla_chain: %s line %0d is not 'name value': %s", path, number, line);
            index = parameter_index(name);
            if (index < 0)
                $fatal(1, "nahla_chain: %s line %0d names no parameter of the model: %s", path, number, name);
            if (parameter_seen[index])
                $fatal(1, "nahla_chain: %s line %0d gives %s a second time", path, number, name);
            if (value != value || value > 1e30 || value < -1e30)
                $fatal(1, "nahla_chain: %s line %0d gives %s no finite value", path, number, name);
            parameter_value[index] = value;
            parameter_seen[index] = 1;
        end
        $fclose(file);
        if (number == 0)
            $fatal(1, "nahla_chain: the parameter file %s is empty", path);
        for (int i = 0; i < COUNT; i++)
            if (!parameter_seen[i])
                $fatal(1, "nahla_chain: %s lacks %s", path, parameter_name[i]);

        input_gain           = parameter_value[0];
        input_noise_w_hz     = parameter_value[1];
        amplifier_noise_w_hz = parameter_value[2];
        stage1_gain          = parameter_value[3];
        stage1_c3            = parameter_value[4];
        stage2_gain          = parameter_value[5];
        stage2_c3            = parameter_value[6];
        det_v0               = parameter_value[7];
        det_slope_v_w        = parameter_value[8];
        det_psat_w           = parameter_value[9];
        det_tau_s            = parameter_value[10];

        if (input_gain <= 0 || stage1_gain <= 0 || stage2_gain <= 0 || stage1_c3 < 0 || stage2_c3 < 0
            || input_noise_w_hz < 0 || amplifier_noise_w_hz < 0
            || det_slope_v_w <= 0 || det_psat_w <= 0 || det_tau_s <= 0)
            $fatal(1, "nahla_chain: %s holds a gain, third-order term, noise or detector value out of range", path);
        stage1_knee = input_knee(stage1_c3);
        stage2_knee = input_knee(stage2_c3);
        ready = 1;
    end

    // Stage law: v_out = A knee tanh(v_in / knee) = A (v_in - c3 v_in^3 + ...), knee = 1 / sqrt(3 c3).
    // A stage with c3 = 0 is linear, given as a knee of 0.
    function automatic real input_knee(real c3);
        return c3 > 0 ? 1.0 / $sqrt(3.0 * c3) : 0.0;
    endfunction

    function automatic real stage(real v_in, real gain, real knee);
        return knee > 0 ? gain * knee * $tanh(v_in / knee) : gain * v_in;
    endfunction

    // Small-signal S21 = 2 v_rfout / v_s
    function automatic real s21_db();
        return 20.0 * $log10(2.0 * input_gain * stage1_gain * stage2_gain);
    endfunction

    // Friis, each block referred to the source: F = 1 + (N_in + N_amp) / kT0
    function automatic real noise_figure_db();
        return 10.0 * $log10(1.0 + (input_noise_w_hz + amplifier_noise_w_hz) / (BOLTZMANN * T0));
    endfunction

    // Detector: ATEST = V0 + S P / (1 + P / Psat), P the RFOUT power through a first-order low-pass
    function automatic real detector_level(real power_w);
        return det_v0 + det_slope_v_w * power_w / (1.0 + power_w / det_psat_w);
    endfunction

    real power_w = 0.0;
    real held_power_w = 0.0;
    realtime last_time = 0;

    always @(rfin) begin
        real step_s;
        if (ready) begin
            // Power held since the last sample, then the new sample
            step_s = ($realtime - last_time) * 1e-12;
            power_w = power_w + (held_power_w - power_w) * (1.0 - $exp(-step_s / det_tau_s));
            last_time = $realtime;

            g1 = input_gain * rfin;
            d1 = stage(g1, stage1_gain, stage1_knee);
            rfout = stage(d1, stage2_gain, stage2_knee);
            held_power_w = rfout ** 2 / R0;
            atest = detector_level(power_w);
        end
    end
endmodule
