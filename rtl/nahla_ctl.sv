// Serial test-mode controller of NAHLA. A 4-bit word is shifted in MSB first
// on rising SCK while SLE is low, and a rising SCK with SLE high loads the
// decoded word into the six mode flops instead of shifting. RSTN returns the
// flops to normal mode asynchronously. Each select line passes its flop only
// while no other select flop is set, so no flop state can open two mux gates.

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
    logic       mode_pd;
    logic       mode_det_en;
    logic [3:0] mode_sel;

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
            mode_pd     <= 1'b0;
            mode_det_en <= 1'b0;
            mode_sel    <= 4'b0000;
        end else if (SLE) begin
            mode_pd     <= next_pd;
            mode_det_en <= next_det_en;
            mode_sel    <= next_sel;
        end
    end

    assign PD     = mode_pd;
    assign DET_EN = mode_det_en;

    // Select guard
    // A select line is held low while any other select flop is set. A random
    // power-up state with two flops set then opens no gate, and on a legal
    // change the old line drops at the first flop edge and the new one rises
    // at the last, so the mux breaks before it makes.
    always_comb begin
        for (int line = 0; line < 4; line++)
            SEL[line] = mode_sel[line] & ~|(mode_sel & ~(4'b0001 << line));
    end

endmodule
