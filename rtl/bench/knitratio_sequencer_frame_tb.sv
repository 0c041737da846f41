// One product frame of the sequencer at 5 pF, for its power: the same stimulus runs the RTL and the routed
// netlist (GATE_LEVEL, with the flow's SDF), each writing its outputs as read before every rising clock
// edge. The gate-level run also writes the VCD of the frame, which OpenSTA reads for the power report.
//
// The clock is the convert bench's: 8 MHz, crossing VDD/2 on its rise at 11 ns + k * 125 ns, high for
// 62.5 ns. RST_N is unknown until 1 ns, as while the supply comes up, then low, and rises at 1.001 us,
// where the bench's power-on reset crosses VDD/2. The comparator rises
// a ramp time after the clock edge that released the ramp, with the ramp times of the convert frame at tt
// and 5 pF, and falls 15 ns after the edge that starts the next reset, when the reset gate has pulled the
// ramp node below the threshold. Both runs see the same comparator, since it follows the clock and not the
// netlist's output delays.

`timescale 1ns / 1ps

module knitratio_sequencer_frame_tb #(
    parameter real SENSOR_NS = 1608.4,
    parameter real REFERENCE_NS = 3622.6,
    parameter string TRACE = "trace.txt",
    parameter string VCD = "frame.vcd"
);

    localparam real PERIOD = 125.0;
    localparam real FIRST_RISE = 11.0;
    localparam real RELEASE_RST_N = 1001.0;
    localparam real CMP_FALL = 15.0;
    // Ramps of the product frame, 64 on each capacitor with the FRAME pins tied low
    localparam int RAMPS = 64;
    // Outputs are read this long before each rising edge, when the netlist's delays have long passed.
    localparam real READ_BEFORE = 5.0;
    localparam int CLOCK_LIMIT = 8000;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic cmp = 1'b0;
    wire rst, ramp_en, sel, fault;

    knitratio_sequencer dut (
        .clk(clk),
        .rst_n(rst_n),
        .cmp(cmp),
        .frame(2'b00),
        .rst(rst),
        .ramp_en(ramp_en),
        .sel(sel),
        .fault(fault)
    );

`ifdef GATE_LEVEL
    initial $sdf_annotate(`SDF, dut);
`endif

    // clock
    real last_edge = 0.0;
    int clocks = 0;
    initial begin
        #(FIRST_RISE);
        forever begin
            clk = 1'b1;
            last_edge = $realtime;
            clocks++;
            #(PERIOD / 2);
            clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    initial begin
        #1.0;
        rst_n = 1'b0;
        #(RELEASE_RST_N - 1.0);
        rst_n = 1'b1;
    end

    // ramp node
    // A release is RST falling; the ramp's capacitor is the one that SEL selects. The trip is timed from the
    // releasing edge, and a trip that would land within a guard of a clock edge is an error of the bench.
    localparam real GUARD = 1.5;
    int releases = 0;
    int trip = 0;
    int ended = 0;
    int faults = 0;
    real frame_start = -1.0;

    always @(negedge rst) begin
        real at, phase;
        releases++;
        at = last_edge + (sel ? REFERENCE_NS : SENSOR_NS);
        phase = at - FIRST_RISE - PERIOD * $floor((at - FIRST_RISE) / PERIOD);
        if (phase < GUARD || phase > PERIOD - GUARD)
            $fatal(1, "a trip at %.1f ns lies within %.1f ns of a clock edge", at, GUARD);
        trip <= #(at - $realtime) releases;
    end

    always @(trip)
        if (trip == releases && rst === 1'b0)
            cmp = 1'b1;

    always @(posedge rst) begin
        if (releases > 0) begin
            cmp <= #(last_edge + CMP_FALL - $realtime) 1'b0;
            ended++;
        end
    end

    // outputs before every rising edge
    integer trace;
    initial begin
        trace = $fopen(TRACE, "w");
        #(FIRST_RISE - READ_BEFORE);
        forever begin
            $fdisplay(trace, "%0d %b %b %b %b", clocks, rst, ramp_en, sel, fault);
            #(PERIOD);
        end
    end

    // A FAULT read after a ramp's end counts against the frame.
    always @(posedge clk)
        if (fault === 1'b1 && rst === 1'b1 && releases > 0)
            faults++;

    // frame
    // The frame starts at the first release after reset and ends at the release that starts the next one,
    // after RAMPS ramps of each capacitor. The VCD covers that span alone.
    initial begin
        @(negedge rst);
        frame_start = $realtime;
`ifdef GATE_LEVEL
        $dumpfile(VCD);
        $dumpvars(0, dut);
`endif
        wait (ended == 2 * RAMPS);
        @(negedge rst);
`ifdef GATE_LEVEL
        $dumpall;
        $dumpflush;
`endif
        $display("frame: %0d ramps in %.1f ns from %.1f ns, %0d clocks with FAULT after a ramp, sel %b",
                 ended, $realtime - frame_start, frame_start, faults, sel);
        $fclose(trace);
        $finish;
    end

    initial begin
        wait (clocks == CLOCK_LIMIT);
        $fatal(1, "the frame ran past %0d clocks", CLOCK_LIMIT);
    end

endmodule
