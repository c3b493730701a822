// nahla_ctl with one input and one output vector, for d_cosim through Verilator

`timescale 1ns / 1ps

module nahla_ctl_cosim (
    input  logic [3:0] ctl_in,
    output logic [5:0] ctl_out
);

    // vlnggen reorders ports, so the order lives in the vectors. The bridge's
    // node list maps onto each vector most significant bit first.
    nahla_ctl ctl (
        .SCK(ctl_in[3]),
        .SDI(ctl_in[2]),
        .SLE(ctl_in[1]),
        .RSTN(ctl_in[0]),
        .PD(ctl_out[5]),
        .DET_EN(ctl_out[4]),
        .SEL(ctl_out[3:0])
    );

endmodule
