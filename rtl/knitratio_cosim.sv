// d_cosim wrapper of the sequencer for transistor runs: one input and one output vector.
// ngspice maps the first node of a d_cosim port list to the vector's top bit.

`timescale 1ns / 1ps

module knitratio_cosim (
    input  logic [4:0] in,
    output logic [3:0] out
);

    knitratio_sequencer #(
        .RESET_CYCLES(4),
        .TIMEOUT_CYCLES(64)
    ) sequencer (
        .clk(in[4]),
        .rst_n(in[3]),
        .cmp(in[2]),
        .frame(in[1:0]),
        .rst(out[3]),
        .ramp_en(out[2]),
        .sel(out[1]),
        .fault(out[0])
    );

endmodule
