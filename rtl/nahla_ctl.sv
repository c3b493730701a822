// Serial test-mode controller of NAHLA. A 4-bit word is shifted in MSB first
// on rising SCK while SLE is low, and a rising SCK with SLE high loads the
// decoded word into the mode register instead of shifting. PD, DET_EN and SEL
// come straight from the mode register flops, so the mode lines change only
// on the latch edge, and RSTN returns them to normal mode asynchronously.

`timescale 1ns / 1ps

module nahla_ctl (
    input  logic       SCK,
    input  logic       SDI,
    input  logic       SLE,
    input  logic       RSTN,
    output logic       PD,
    output logic       DET_EN,
    output logic [3:0] SEL
);

    logic [3:0] shift_word;
    logic       next_pd;
    logic       next_det_en;
    logic [3:0] next_sel;

    // Shift register
    always_ff @(posedge SCK or negedge RSTN) begin
        if (!RSTN)
            shift_word <= 4'b0000;
        else if (!SLE)
            shift_word <= {shift_word[2:0], SDI};
    end

    // Word decode
    always_comb begin
        next_pd     = 1'b0;
        next_det_en = 1'b0;
        next_sel    = 4'b0000;
        casez (shift_word)
            4'b??01: begin
                next_det_en = 1'b1;
                next_sel    = 4'b1000;
            end
            4'b0010: next_sel = 4'b0100;
            4'b0110: next_sel = 4'b0010;
            4'b1010: begin
                next_det_en = 1'b1;
                next_sel    = 4'b0001;
            end
            4'b??11: next_pd = 1'b1;
            default: ;
        endcase
    end

    // Mode register
    always_ff @(posedge SCK or negedge RSTN) begin
        if (!RSTN) begin
            PD     <= 1'b0;
            DET_EN <= 1'b0;
            SEL    <= 4'b0000;
        end else if (SLE) begin
            PD     <= next_pd;
            DET_EN <= next_det_en;
            SEL    <= next_sel;
        end
    end

endmodule
