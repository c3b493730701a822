// Reset test of nahla_ctl from power-up, with SCK never toggled.

`timescale 1ns / 1ps

module nahla_ctl_reset_tb;

    logic       SCK = 1'b0;
    logic       SDI = 1'b0;
    logic       SLE = 1'b0;
    logic       RSTN = 1'b1;
    logic       PD;
    logic       DET_EN;
    logic [3:0] SEL;

    int power_up_unknowns;
    int unknowns_in_reset;
    int unknowns_after_release;

    nahla_ctl dut (
        .SCK(SCK), .SDI(SDI), .SLE(SLE), .RSTN(RSTN),
        .PD(PD), .DET_EN(DET_EN), .SEL(SEL)
    );

    function automatic int unknown_bits();
        return $countbits({PD, DET_EN, SEL}, 1'bx, 1'bz);
    endfunction

    task automatic show(input string when);
        $display("%s: PD %b DET_EN %b SEL %b", when, PD, DET_EN, SEL);
    endtask

    initial begin
        // Power-up, before any reset
        #10;
        show("power-up");
        power_up_unknowns = unknown_bits();

        // Icarus starts every flop at X. If the count cannot see that, it cannot see X after reset either.
        if (power_up_unknowns != 6)
            $fatal(1, "power-up outputs are not all unknown (%0d of 6), so the count cannot be trusted",
                   power_up_unknowns);

        // Reset with SCK stopped
        RSTN = 1'b0;
        #1;
        show("reset asserted");
        unknowns_in_reset = unknown_bits();
        #20;
        RSTN = 1'b1;
        #20;
        show("reset released");
        unknowns_after_release = unknown_bits();

        $display("reset_unknowns = %0d", unknowns_in_reset + unknowns_after_release);
        $finish;
    end

endmodule
