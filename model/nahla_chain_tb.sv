// Figures of the chain model: S21, two-tone IIP3, noise figure and detector rise

`timescale 1ps / 1fs

module nahla_chain_tb;
    // 8000 samples of 25 ps make a 200 ns record, so 2.440 and 2.445 GHz and
    // their third-order products at 2.435 and 2.450 GHz sit on bins 488, 489,
    // 487 and 490, and no harmonic up to the ninth aliases onto them.
    localparam int SAMPLES = 8000;
    localparam real STEP_PS = 25.0;
    localparam real RECORD_S = SAMPLES * STEP_PS * 1e-12;
    localparam real PI = 3.14159265358979323846;
    localparam real R0 = 50.0;
    localparam int TONE = 488;
    localparam int OFFSET = 1;
    // Tone level of iip3_small_dbm, where every stage is in its third-order regime
    localparam real SMALL_TONE_DBM = -50.0;

    real rfin = 0.0;
    real g1, d1, rfout, atest;
    real record [0:SAMPLES-1];

    nahla_chain dut (.rfin(rfin), .g1(g1), .d1(d1), .rfout(rfout), .atest(atest));

    // EMF amplitude of a 50 ohm source of this available power
    function automatic real emf(real dbm);
        return $sqrt(8.0 * R0 * 1e-3 * 10.0 ** (dbm / 10.0));
    endfunction

    // One record of two tones on bins first and second, RFOUT stored
    task automatic play(real amplitude_first, int first, real amplitude_second, int second);
        for (int n = 0; n < SAMPLES; n++) begin
            rfin = amplitude_first * $sin(2.0 * PI * first * n / SAMPLES)
                 + amplitude_second * $sin(2.0 * PI * second * n / SAMPLES);
            #(STEP_PS);
            record[n] = rfout;
        end
    endtask

    function automatic real bin_amplitude(int bin);
        real in_phase, quadrature;
        in_phase = 0.0;
        quadrature = 0.0;
        for (int n = 0; n < SAMPLES; n++) begin
            in_phase += record[n] * $cos(2.0 * PI * bin * n / SAMPLES);
            quadrature += record[n] * $sin(2.0 * PI * bin * n / SAMPLES);
        end
        return 2.0 * $sqrt(in_phase ** 2 + quadrature ** 2) / SAMPLES;
    endfunction

    // Small-signal S21 from one tone well below compression
    task automatic measure_s21(output real s21_db);
        real amplitude;
        amplitude = emf(-70.0);
        play(amplitude, TONE, 0.0, TONE);
        s21_db = 20.0 * $log10(2.0 * bin_amplitude(TONE) / amplitude);
    endtask

    // IIP3 from equal tones: Pin + (Pfund - Pim3) / 2, the worse of the two products
    task automatic measure_iip3(real tone_dbm, int first, int second, output real iip3_dbm);
        real amplitude, fundamental, lower, upper;
        amplitude = emf(tone_dbm);
        play(amplitude, first, amplitude, second);
        fundamental = bin_amplitude(first);
        lower = bin_amplitude(2 * first - second);
        upper = bin_amplitude(2 * second - first);
        if (!(lower > 0.0) || !(upper > 0.0))
            $fatal(1, "nahla_chain_tb: no third-order product at %0.1f dBm", tone_dbm);
        iip3_dbm = tone_dbm + 10.0 * $log10(fundamental / (lower > upper ? lower : upper));
    endtask

    // ATEST after a long enough CW tone for the detector to settle
    task automatic settle_detector(real tone_dbm, output real level);
        int records;
        records = $rtoi($ceil(10.0 * dut.det_tau_s / RECORD_S));
        for (int i = 0; i < (records > 1 ? records : 1); i++)
            play(emf(tone_dbm), TONE, 0.0, TONE);
        level = atest;
    endtask

    initial begin
        real s21_db, iip3_dbm, iip3_swapped_dbm, iip3_small_dbm, low, high;
        real tone_dbm;

        wait (dut.ready);
        if (!$value$plusargs("tone_dbm=%f", tone_dbm))
            tone_dbm = -50.0;

        measure_s21(s21_db);
        measure_iip3(tone_dbm, TONE, TONE + OFFSET, iip3_dbm);
        measure_iip3(tone_dbm, TONE + OFFSET, TONE, iip3_swapped_dbm);
        measure_iip3(SMALL_TONE_DBM, TONE, TONE + OFFSET, iip3_small_dbm);
        settle_detector(-30.0, low);
        settle_detector(-20.0, high);

        $display("s21_db = %0.6f", s21_db);
        $display("s21_equation_db = %0.6f", dut.s21_db());
        $display("iip3_dbm = %0.6f", iip3_dbm);
        $display("iip3_swapped_dbm = %0.6f", iip3_swapped_dbm);
        $display("iip3_small_dbm = %0.6f", iip3_small_dbm);
        $display("nf_db = %0.6f", dut.noise_figure_db());
        $display("det_low_v = %0.6f", low);
        $display("det_high_v = %0.6f", high);
        $display("det_rise_mv = %0.6f", 1000.0 * (high - low));
        $finish;
    end
endmodule
