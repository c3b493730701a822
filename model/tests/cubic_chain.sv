// Stand-in for nahla_chain in the known-answer tests: rfout = a1 x + a3 x^3

`timescale 1ps / 1fs

module nahla_chain (
    input  real rfin,
    output real g1,
    output real d1,
    output real rfout,
    output real atest
);
    real a1, a3;
    real det_tau_s = 1e-9;
    bit ready = 0;

    initial begin
        if (!$value$plusargs("a1=%f", a1) || !$value$plusargs("a3=%f", a3))
            $fatal(1, "cubic_chain: give +a1= and +a3=");
        ready = 1;
    end

    function automatic real s21_db();
        return 20.0 * $log10(2.0 * a1);
    endfunction

    function automatic real noise_figure_db();
        return 0.0;
    endfunction

    always @(rfin) begin
        g1 = rfin;
        d1 = rfin;
        rfout = a1 * rfin + a3 * rfin ** 3;
        atest = 0.0;
    end
endmodule
