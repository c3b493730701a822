// Self-checking testbench of nahla_ctl, driven as a tester drives the serial port.

`timescale 1ns / 1ps

module nahla_ctl_tb;

    localparam real HALF_PERIOD = 20.0;  // 25 MHz SCK
    localparam real SETUP = 10.0;
    localparam int  MAX_REPORTS = 20;
    localparam int  EXPECTED_CHECKS = 556;
    localparam logic [11:0] STRAY_BITS = 12'b1011_0011_1110;

    logic       SCK = 1'b0;
    logic       SDI = 1'b0;
    logic       SLE = 1'b0;
    logic       RSTN = 1'b1;
    logic       PD;
    logic       DET_EN;
    logic [3:0] SEL;

    int failures = 0;
    int checks = 0;
    int double_selects = 0;

    nahla_ctl dut (
        .SCK(SCK), .SDI(SDI), .SLE(SLE), .RSTN(RSTN),
        .PD(PD), .DET_EN(DET_EN), .SEL(SEL)
    );

    // Expected outputs {PD, DET_EN, SEL} from the mode table
    function automatic logic [5:0] mode_of(input logic [3:0] word);
        case (word[1:0])
            2'b00: return 6'b0_0_0000;
            2'b01: return 6'b0_1_1000;
            2'b11: return 6'b1_0_0000;
            default:
                case (word[3:2])
                    2'b00: return 6'b0_0_0100;
                    2'b01: return 6'b0_0_0010;
                    2'b10: return 6'b0_1_0001;
                    default: return 6'b0_0_0000;
                endcase
        endcase
    endfunction

    task automatic check(input string what, input logic [5:0] expected);
        checks++;
        if ({PD, DET_EN, SEL} !== expected) begin
            failures++;
            if (failures <= MAX_REPORTS)
                $display("MISMATCH %s at %0t: got PD %b DET_EN %b SEL %b, expected PD %b DET_EN %b SEL %b",
                         what, $time, PD, DET_EN, SEL,
                         expected[5], expected[4], expected[3:0]);
        end
    endtask

    // One SCK cycle. SDI and SLE are set in the low phase, away from the rising edge.
    task automatic clock_bit(input logic data, input logic latch);
        SDI = data;
        SLE = latch;
        #(SETUP);
        SCK = 1'b1;
        #(HALF_PERIOD);
        SCK = 1'b0;
        #(HALF_PERIOD - SETUP);
    endtask

    task automatic shift_word(input logic [3:0] word);
        for (int bit_index = 3; bit_index >= 0; bit_index--)
            clock_bit(word[bit_index], 1'b0);
    endtask

    // Latch edge with SDI driven high, so a latch that also shifted would show
    task automatic latch_edge();
        SDI = 1'b1;
        SLE = 1'b1;
        #(SETUP);
        SCK = 1'b1;
    endtask

    task automatic finish_latch();
        #(HALF_PERIOD);
        SCK = 1'b0;
        #(HALF_PERIOD - SETUP);
        SLE = 1'b0;
        SDI = 1'b0;
    endtask

    task automatic load_word(input logic [3:0] word);
        shift_word(word);
        latch_edge();
        finish_latch();
    endtask

    task automatic pulse_reset();
        #(SETUP);
        RSTN = 1'b0;
        #(SETUP);
        RSTN = 1'b1;
        #(SETUP);
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // Reset with SCK stopped
        #(SETUP);
        RSTN = 1'b0;
        #1;
        check("during reset, SCK stopped", mode_of(4'b0000));
        #(SETUP);
        RSTN = 1'b1;
        #(4 * HALF_PERIOD);
        check("after reset release, SCK stopped", mode_of(4'b0000));

        // Every word after every other word, checked on the latch edge and with SCK stopped
        for (int previous = 0; previous < 16; previous++) begin
            for (int word = 0; word < 16; word++) begin
                load_word(4'(previous));
                shift_word(4'(word));
                latch_edge();
                #1;
                check($sformatf("word %b after %b, on the latch edge", 4'(word), 4'(previous)),
                      mode_of(4'(word)));
                finish_latch();
                #(10 * HALF_PERIOD);
                check($sformatf("word %b after %b, SCK stopped", 4'(word), 4'(previous)),
                      mode_of(4'(word)));
            end
        end

        // Unused bias select after VB2
        load_word(4'b0110);
        check("bias monitor VB2", 6'b0_0_0010);
        load_word(4'b1110);
        check("unused bias select", 6'b0_0_0000);

        // Shifting without a latch edge
        load_word(4'b0001);
        check("detector mode before plain shifting", 6'b0_1_1000);
        for (int step = 0; step < 12; step++) begin
            clock_bit(STRAY_BITS[step], 1'b0);
            check($sformatf("plain shift %0d", step), 6'b0_1_1000);
        end

        // A second latch edge reloads the same word and shifts nothing
        load_word(4'b0110);
        latch_edge();
        finish_latch();
        check("second latch edge", 6'b0_0_0010);

        // Reset in the middle of a shift
        load_word(4'b0011);
        check("power-down before reset", 6'b1_0_0000);
        clock_bit(1'b1, 1'b0);
        clock_bit(1'b0, 1'b0);
        #(SETUP);
        RSTN = 1'b0;
        #1;
        check("reset in the middle of a shift", mode_of(4'b0000));
        #(SETUP);
        RSTN = 1'b1;
        #(SETUP);
        // The two bits before reset would make 1010 (VBD), a cleared register gives 0010 (VB1)
        clock_bit(1'b1, 1'b0);
        clock_bit(1'b0, 1'b0);
        latch_edge();
        finish_latch();
        check("word completed after reset", mode_of(4'b0010));

        // Reset between a shift and its latch edge
        shift_word(4'b0101);
        pulse_reset();
        latch_edge();
        finish_latch();
        check("latch after reset, nothing shifted", mode_of(4'b0000));

        // Every state of the mode flops, written in place with SCK stopped
        // A state with at most one select flop set must reach the pins as it is.
        for (int state = 0; state < 64; state++) begin
            dut.mode_pd = state[5];
            dut.mode_det_en = state[4];
            dut.mode_sel = state[3:0];
            #1;
            if ($countones(SEL) > 1 || $isunknown(SEL)) begin
                double_selects++;
                $display("DOUBLE SELECT with mode flops %b: SEL %b", 6'(state), SEL);
            end
            if ($countones(state[3:0]) <= 1)
                check($sformatf("mode flops set to %b", 6'(state)), 6'(state));
        end

        // The last state has every flop set. Reset must clear it.
        check("all mode flops set before reset", 6'b1_1_0000);
        pulse_reset();
        check("reset after every flop state", mode_of(4'b0000));

        $display("checks run: %0d", checks);
        if (checks != EXPECTED_CHECKS) begin
            $display("MISMATCH: %0d checks ran, %0d planned", checks, EXPECTED_CHECKS);
            failures++;
        end
        $display("failures = %0d", failures);
        $display("double_selects = %0d", double_selects);
        $finish;
    end

    // Guard against a hung run
    initial begin
        #1ms;
        $fatal(1, "timeout: the bench did not finish");
    end

endmodule
