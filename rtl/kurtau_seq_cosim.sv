// ==============================================================================
// kurtau_seq_cosim.sv : kurtau_seq with vector ports for d_cosim
// ==============================================================================

`timescale 1ns / 1ps

// One input and one output vector keep the bit order fixed, because the
// ngspice shim maps the first node of each bridge list to the vector's MSB.
// The outputs that idle high leave inverted and are inverted back at the
// bridge, so that ngspice's operating point, which sees every d_cosim output
// at 0, already holds the analog blocks in power-down.
module kurtau_seq_cosim (
    input  wire [5:0]  in,
    output wire [28:0] out
);

    wire pd, sel_mos, kick, clamp;

    assign out[28] = ~pd;
    assign out[27] = ~sel_mos;
    assign out[25] = ~kick;
    assign out[24] = ~clamp;

    kurtau_seq seq (
        .clk       (in[5]),
        .rst_n     (in[4]),
        .start     (in[3]),
        .test      (in[2]),
        .shift     (in[1]),
        .cmp       (in[0]),
        .pd        (pd),
        .sel_mos   (sel_mos),
        .sel_mim   (out[26]),
        .kick      (kick),
        .clamp     (clamp),
        .valid     (out[23]),
        .error     (out[22]),
        .overflow  (out[21]),
        .sdo       (out[20]),
        .count_mos (out[19:10]),
        .count_mim (out[9:0])
    );

endmodule
