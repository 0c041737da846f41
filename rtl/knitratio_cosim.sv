// d_cosim wrapper of the sequencer for transistor runs: one input and one output vector, four ramps a capacitor.
// ngspice maps the first node of a d_cosim port list to the vector's top bit.

`timescale 1ns / 1ps

module knitratio_cosim (
    input  logic [2:0] in,
    output logic [3:0] out
);

    knitratio_sequencer #(
        .RAMPS(4),
        .RESET_CYCLES(4),
        .TIMEOUT_CYCLES(64)
    ) sequencer (
        .clk(in[2]),
        .rst_n(in[1]),
        .cmp(in[0]),
        .rst(out[3]),
        .ramp_en(out[2]),
        .sel(out[1]),
        .fault(out[0])
    );

endmodule
