// Reset test of the ramp sequencer: every output, and the latch of each of its two clock gates, must be known
// from the first clock after reset is applied.

`timescale 1ns / 1ps

// One sequencer from power-up, with its own reset and comparator history.
// The comparator's output is undefined until its bias is up, which happens while the power-on reset is
// asserted, so cmp may be x or z before and early in the reset. It is known before the reset is released.
module knitratio_sequencer_power_up #(
    parameter int FRAME = 0,
    parameter real CHECK_DELAY = 2.0,
    parameter logic RST_N_AT_POWER_UP = 1'b0,
    parameter logic CMP_AT_POWER_UP = 1'b0,
    parameter real ASSERT_AT = 100.0,
    parameter real CMP_KNOWN_AT = 400.0,
    parameter real RELEASE_AT = 1000.0,
    parameter int HIGH_CLOCKS = 0,
    parameter real TRIP_DELAY = 1540.0
) (
    input logic clk,
    output int unknown_outputs,
    output int checked
);

    logic rst_n, cmp;
    logic rst, ramp_en, sel, fault;
    logic applied = 1'b0;
    logic [5:0] seen_unknown = '0;

`ifdef GATE_LEVEL
    knitratio_sequencer dut (
`else
    knitratio_sequencer #(
        .RESET_CYCLES(4),
        .TIMEOUT_CYCLES(64)
    ) dut (
`endif
        .clk(clk),
        .rst_n(rst_n),
        .cmp(cmp),
        .frame(2'(FRAME)),
        .rst(rst),
        .ramp_en(ramp_en),
        .sel(sel),
        .fault(fault)
    );

`ifdef GATE_LEVEL
    initial $sdf_annotate(`SDF, dut);
`endif

    // ramp node
    logic tripped = 1'b0;
    logic stuck = 1'b0;
    logic known = 1'b0;
    int releases = 0;
    int trip = 0;

    assign cmp = known ? (tripped | stuck) : CMP_AT_POWER_UP;

    always @(negedge rst) begin
        releases++;
        trip <= #(TRIP_DELAY) releases;
    end

    always @(trip)
        if (trip == releases && rst === 1'b0)
            tripped = 1'b1;

    always @(posedge rst)
        tripped <= #(12.0) 1'b0;

    // power-up and reset
    initial begin
        rst_n = RST_N_AT_POWER_UP;
        stuck = HIGH_CLOCKS > 0;
        #(ASSERT_AT);
        rst_n = 1'b0;
        applied = 1'b1;
        #(CMP_KNOWN_AT - ASSERT_AT);
        known = 1'b1;
        #(RELEASE_AT - CMP_KNOWN_AT);
        rst_n = 1'b1;
        repeat (HIGH_CLOCKS) @(posedge clk);
        #(40.0);
        stuck = 1'b0;
    end

    // checks
    // An edge counts only if the reset was applied before it, since its check trails it by CHECK_DELAY.
    always @(posedge clk) begin
        logic counted;
        counted = applied;
        #(CHECK_DELAY);
        if (counted) begin
            checked++;
            seen_unknown |= {$isunknown(rst), $isunknown(ramp_en), $isunknown(sel), $isunknown(fault),
                             $isunknown(dut.state_gate.int_fwire_int_GATE), $isunknown(dut.count_gate.int_fwire_int_GATE)};
            unknown_outputs = $countones(seen_unknown);
        end
    end

    initial begin
        unknown_outputs = 0;
        checked = 0;
    end

endmodule


module knitratio_sequencer_reset_tb #(
    // the FRAME pins: 0 (64 ramps a part), 1 (16), 2 (256) or 3 (4)
    parameter int FRAME = 0,
    // Outputs are read this long after each rising edge, so it must exceed the outputs' delay.
    parameter real CHECK_DELAY = 2.0
);

    localparam int CASES = 6;
    localparam int CLOCKS = 2600;

    logic clk = 1'b0;
    always #62.5 clk = !clk;

    int unknown_outputs [CASES];
    int checked [CASES];

    // reset still unknown, comparator x
    knitratio_sequencer_power_up #(.FRAME(FRAME), .CHECK_DELAY(CHECK_DELAY),
        .RST_N_AT_POWER_UP(1'bx), .CMP_AT_POWER_UP(1'bx),
        .ASSERT_AT(150.0), .CMP_KNOWN_AT(400.0), .RELEASE_AT(1020.0))
        unknown_reset (.clk(clk), .unknown_outputs(unknown_outputs[0]), .checked(checked[0]));

    // reset asserted late, comparator z
    knitratio_sequencer_power_up #(.FRAME(FRAME), .CHECK_DELAY(CHECK_DELAY),
        .RST_N_AT_POWER_UP(1'b1), .CMP_AT_POWER_UP(1'bz),
        .ASSERT_AT(310.0), .CMP_KNOWN_AT(600.0), .RELEASE_AT(1290.0), .TRIP_DELAY(2210.0))
        floating_comparator (.clk(clk), .unknown_outputs(unknown_outputs[1]), .checked(checked[1]));

    // comparator high through reset and ten clocks past it
    knitratio_sequencer_power_up #(.FRAME(FRAME), .CHECK_DELAY(CHECK_DELAY),
        .CMP_AT_POWER_UP(1'b1),
        .ASSERT_AT(20.0), .CMP_KNOWN_AT(30.0), .RELEASE_AT(840.0), .HIGH_CLOCKS(10))
        high_out_of_reset (.clk(clk), .unknown_outputs(unknown_outputs[2]), .checked(checked[2]));

    // comparator high past the timeout of WAIT
    knitratio_sequencer_power_up #(.FRAME(FRAME), .CHECK_DELAY(CHECK_DELAY),
        .RST_N_AT_POWER_UP(1'bx), .CMP_AT_POWER_UP(1'b1),
        .ASSERT_AT(90.0), .CMP_KNOWN_AT(100.0), .RELEASE_AT(900.0), .HIGH_CLOCKS(90), .TRIP_DELAY(600.0))
        wait_timeout (.clk(clk), .unknown_outputs(unknown_outputs[3]), .checked(checked[3]));

    // plain power-up
    knitratio_sequencer_power_up #(.FRAME(FRAME), .CHECK_DELAY(CHECK_DELAY),
        .RST_N_AT_POWER_UP(1'b0), .CMP_AT_POWER_UP(1'b0),
        .ASSERT_AT(5.0), .CMP_KNOWN_AT(10.0), .RELEASE_AT(720.0))
        plain (.clk(clk), .unknown_outputs(unknown_outputs[4]), .checked(checked[4]));

    // A reset pulse of 30 ns between two clock edges, which the asynchronous reset must still take.
    knitratio_sequencer_power_up #(.FRAME(FRAME), .CHECK_DELAY(CHECK_DELAY),
        .RST_N_AT_POWER_UP(1'bx), .CMP_AT_POWER_UP(1'bx),
        .ASSERT_AT(140.0), .CMP_KNOWN_AT(165.0), .RELEASE_AT(170.0))
        short_pulse (.clk(clk), .unknown_outputs(unknown_outputs[5]), .checked(checked[5]));

    initial begin
        int total, clocks;
        repeat (CLOCKS) @(posedge clk);
        #(CHECK_DELAY + 10.0);
        total = 0;
        clocks = 0;
        for (int index = 0; index < CASES; index++) begin
            if (unknown_outputs[index] > 0)
                $display("power-up case %0d: %0d outputs unknown after reset", index, unknown_outputs[index]);
            total += unknown_outputs[index];
            clocks += checked[index];
        end
        $display("unknown_outputs = %0d (%0d clocks checked)", total, clocks);
        $finish;
    end

endmodule
