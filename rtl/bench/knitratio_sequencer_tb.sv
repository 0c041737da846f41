// Self-checking testbench of the ramp sequencer against a cycle model, with comparator timing from a fixed seed.
// The model counts clocks as a plain synchronous design would; the clock gating inside the sequencer must not
// show at its outputs. With GATE_LEVEL defined, it runs the routed netlist with the SDF file that the SDF macro names.

`timescale 1ns / 1ps

module knitratio_sequencer_tb #(
    // the FRAME pins at the start: 0 (64 ramps a part), 1 (16), 2 (256) or 3 (4)
    parameter int FRAME = 0,
    parameter int SEED = 1729,
    // Outputs are compared this long after each rising edge, so it must exceed the outputs' delay.
    parameter real CHECK_DELAY = 2.0,
    // Inputs never change within this distance of a rising edge, so the model knows which edge samples them.
    // On a netlist it must exceed the clock tree's insertion delay.
    parameter real GUARD = 1.5,
    // the longest delay of an output after its edge
    parameter real OUTPUT_DELAY = 0.0
);

    localparam int RESET_CYCLES = 4;
    localparam int TIMEOUT_CYCLES = 64;
    localparam int SYNC_STAGES = 2;
    // A ramp that ends within this many periods of its release raises FAULT.
    localparam int SHORT_PERIODS = 3;
    localparam real PERIOD = 125.0;
    localparam real FIRST_EDGE = PERIOD / 2;
    localparam real TIMEOUT_NS = TIMEOUT_CYCLES * PERIOD;
    localparam logic [1:0] START = FRAME[1:0];
    // the setting that FRAME changes to for a frame in the middle of the run
    localparam logic [1:0] OTHER = START == 2'b11 ? 2'b01 : 2'b11;
    // The drawn ramps average about 35 clocks, so N = 256 still swaps six times.
    localparam int RANDOM_CLOCKS = 220 * (ramps_of(START) > 64 ? ramps_of(START) : 64);
    localparam int CLOCK_LIMIT = 3 * RANDOM_CLOCKS + 12000;
    localparam int SHOWN = 12;

    logic clk = 1'b0;
    logic rst_n;
    logic cmp;
    logic [1:0] frame = START;
    logic rst, ramp_en, sel, fault;

`ifdef GATE_LEVEL
    knitratio_sequencer dut (
`else
    knitratio_sequencer #(
        .RESET_CYCLES(RESET_CYCLES),
        .TIMEOUT_CYCLES(TIMEOUT_CYCLES)
    ) dut (
`endif
        .clk(clk),
        .rst_n(rst_n),
        .cmp(cmp),
        .frame(frame),
        .rst(rst),
        .ramp_en(ramp_en),
        .sel(sel),
        .fault(fault)
    );

`ifdef GATE_LEVEL
    initial $sdf_annotate(`SDF, dut);
`endif

    always #(PERIOD / 2) clk = !clk;

    function automatic int ramps_of(logic [1:0] setting);
        case (setting)
            2'b00: return 64;
            2'b01: return 16;
            2'b10: return 256;
            default: return 4;
        endcase
    endfunction

    // random numbers
    integer seed = SEED;

    function automatic real uniform(real low, real high);
        return low + (high - low) * ($unsigned($random(seed)) / 4294967296.0);
    endfunction

    // a delay from now that ends at least GUARD away from every rising edge
    function automatic real clear_of_edges(real delay);
        real at, phase;
        at = $realtime + delay;
        phase = at - FIRST_EDGE - PERIOD * $floor((at - FIRST_EDGE) / PERIOD);
        if (phase < GUARD)
            at += GUARD - phase;
        else if (phase > PERIOD - GUARD)
            at += PERIOD - phase + GUARD;
        return at - $realtime;
    endfunction

    // ramp node
    // The comparator trips a drawn time after each release of the DUT's rst and drops a few ns after rst
    // rises again, as the real node does. A trip drawn past the end of its ramp is dropped.
    typedef enum {DRAWN, SHORTED, SLOW, EARLY} node_t;
    node_t node_mode = DRAWN;
    logic tripped = 1'b0;
    logic stuck = 1'b0;
    int releases = 0;
    int trip = 0;
    // In EARLY, the ramps trip in the first, second, ... fifth period after release in turn.
    int early_period = 0;

    assign cmp = tripped | stuck;

    function automatic real rise_delay();
        real pick;
        if (node_mode == SHORTED)
            return -1.0;
        if (node_mode == SLOW)
            return 0.75 * TIMEOUT_NS;
        if (node_mode == EARLY) begin
            early_period = early_period % 5 + 1;
            return (early_period - 1) * PERIOD + uniform(GUARD + 3.0, PERIOD - GUARD - 3.0);
        end
        pick = uniform(0.0, 1.0);

        // no trip
        if (pick < 0.05)
            return -1.0;

        // trips within the first samples
        if (pick < 0.15)
            return uniform(10.0, 600.0);

        // the product's range and some margin
        if (pick < 0.80)
            return uniform(600.0, 4500.0);

        // slow, up to past the timeout
        if (pick < 0.92)
            return uniform(4500.0, TIMEOUT_NS + 500.0);

        // the last clocks before the timeout
        return uniform(TIMEOUT_NS - 600.0, TIMEOUT_NS);
    endfunction

    always @(negedge rst) begin
        real delay;
        releases++;
        delay = rise_delay();
        if (delay > 0.0)
            trip <= #(clear_of_edges(delay)) releases;
    end

    always @(trip)
        if (trip == releases && rst === 1'b0)
            tripped = 1'b1;

    always @(posedge rst)
        tripped <= #(clear_of_edges(uniform(3.0, 40.0))) 1'b0;

    // cycle model
    typedef enum {WAIT, RESET, RAMP} state_t;
    state_t state;
    int synced, count, ramps_done;
    logic sample_last, sample_before_last;
    logic expected_rst, expected_ramp_en, expected_sel, expected_fault;
    logic [1:0] length;
    logic swap;

    int ramps_seen, toggles, timeouts, high_at_release, short_ramps, wait_timeouts, resets;
    // swaps made with each setting latched, and in the drawn ramps alone
    int swaps_at [4];
    int drawn_swaps;
    // trips read in each of the first six periods after release, by the period in which the comparator rose
    int trips_in_period [1:6];

    task automatic model_reset();
        state = WAIT;
        synced = 0;
        count = 0;
        ramps_done = 0;
        length = 2'b00;
        swap = 1'b0;
        expected_rst = 1'b1;
        expected_ramp_en = 1'b0;
        expected_sel = 1'b0;
        expected_fault = 1'b0;
        resets++;
    endtask

    task automatic model_clock();
        logic reading;

        // two-stage comparator synchroniser
        // It keeps sampling through reset, so the first readings out of reset are of the comparator itself.
        reading = sample_before_last;
        sample_before_last = sample_last;
        sample_last = cmp;

        // two-stage release synchroniser
        if (rst_n === 1'b1 && synced < SYNC_STAGES)
            synced++;
        else if (rst_n === 1'b1)
            model_step(reading);
    endtask

    task automatic model_step(logic reading);
        count++;

        // SEL moves one clock after the edge that ended the part's last ramp, with RST high. Back on the
        // sensor, a new frame begins and takes FRAME.
        if (swap) begin
            swap = 1'b0;
            swaps_at[length]++;
            toggles++;
            expected_sel = !expected_sel;
            if (!expected_sel)
                length = frame;
        end

        case (state)
            WAIT: begin
                length = frame;
                if (!reading || count == TIMEOUT_CYCLES) begin
                    expected_fault = reading;
                    wait_timeouts += reading;
                    state = RESET;
                    count = 0;
                end
            end

            RESET:
                if (count == RESET_CYCLES) begin
                    expected_rst = 1'b0;
                    expected_ramp_en = 1'b1;
                    expected_fault = 1'b0;
                    state = RAMP;
                    count = 0;
                end

            RAMP:
                if (reading || count == TIMEOUT_CYCLES) begin
                    // A reading at count SYNC_STAGES or before was sampled at or before the release edge,
                    // so the comparator was already high at release. One at count SYNC_STAGES + m first saw
                    // a comparator that rose in the m-th period after release.
                    expected_fault = !reading || count <= SYNC_STAGES + SHORT_PERIODS;
                    timeouts += !reading;
                    high_at_release += reading && count <= SYNC_STAGES;
                    short_ramps += reading && count > SYNC_STAGES && count <= SYNC_STAGES + SHORT_PERIODS;
                    if (reading && count > SYNC_STAGES && count <= SYNC_STAGES + 6)
                        trips_in_period[count - SYNC_STAGES]++;
                    expected_rst = 1'b1;
                    expected_ramp_en = 1'b0;
                    state = RESET;
                    count = 0;
                    ramps_seen++;
                    ramps_done++;
                    if (ramps_done == ramps_of(length)) begin
                        ramps_done = 0;
                        swap = 1'b1;
                    end
                end
        endcase
    endtask

    // comparison
    localparam int CASES = 16;
    string case_names [CASES];
    int case_failures [CASES];
    int cases = 0;
    int failures = 0;
    int clocks = 0;

    task automatic check(string name, logic actual, logic expected);
        if (actual !== expected) begin
            failures++;
            case_failures[cases-1]++;
            if (failures <= SHOWN)
                $display("mismatch at %.1f ns, clock %0d, case %s: %s is %b, model %b",
                         $realtime, clocks, case_names[cases-1], name, actual, expected);
        end
    endtask

    task automatic compare();
        check("rst", rst, expected_rst);
        check("ramp_en", ramp_en, expected_ramp_en);
        check("sel", sel, expected_sel);
        check("fault", fault, expected_fault);
    endtask

    always @(posedge clk) begin
        model_clock();
        #(CHECK_DELAY);
        clocks++;
        compare();
    end

    always @(negedge rst_n) begin
        model_reset();
        #(CHECK_DELAY);
        compare();
    end

    // break before make
    // Every SEL change out of reset must come while RST is high and has been for a period, less the
    // outputs' delay on a netlist.
    real rst_rose = 0.0;
    int sel_changes = 0;

    always @(posedge rst)
        rst_rose = $realtime;

    always @(sel)
        if (rst_n === 1'b1) begin
            sel_changes++;
            if (rst !== 1'b1 || $realtime - rst_rose < PERIOD - OUTPUT_DELAY) begin
                failures++;
                case_failures[cases-1]++;
                if (failures <= SHOWN)
                    $display("sel changed at %.1f ns, case %s, with rst %b since %.1f ns", $realtime,
                             case_names[cases-1], rst, rst_rose);
            end
        end

    // schedule helpers
    task automatic begin_case(string name);
        case_names[cases] = name;
        case_failures[cases] = 0;
        cases++;
    endtask

    task automatic wait_clocks(int number);
        repeat (number) @(posedge clk);
    endtask

    // a drawn phase well clear of the rising edge and its check
    task automatic off_edge();
        @(posedge clk);
        #(uniform(CHECK_DELAY + 3.0, 80.0));
    endtask

    // until the model has ended ramps of the part on one capacitor
    task automatic wait_ramps(logic reference, int number);
        do
            @(posedge clk);
        while (expected_sel !== reference || ramps_done != number || swap);
    endtask

    task automatic pulse_reset(int low_clocks);
        off_edge();
        rst_n = 1'b0;
        wait_clocks(low_clocks);
        off_edge();
        rst_n = 1'b1;
    endtask

    // comparator high from a clock into the model's reset to the end of the next ramp
    task automatic raise_during_reset(int after);
        @(posedge expected_rst);
        wait_clocks(after);
        #(uniform(CHECK_DELAY + 3.0, 80.0));
        stuck = 1'b1;
        @(posedge expected_rst);
        #(uniform(45.0, 80.0));
        stuck = 1'b0;
    endtask

    // cases
    initial begin
        rst_n = 1'bx;
        sample_last = 1'b0;
        sample_before_last = 1'b0;
        #10;
        rst_n = 1'b0;

        begin_case("power_up");
        wait_clocks(3);
        off_edge();
        rst_n = 1'b1;
        wait_clocks(20);

        begin_case("drawn_ramps");
        drawn_swaps = toggles;
        wait_clocks(RANDOM_CLOCKS);
        drawn_swaps = toggles - drawn_swaps;

        // FRAME changes halfway through a sensor part and back halfway through the next frame's reference
        // part. Each setting must wait for the frame after, which the model's swaps check.
        begin_case("frame_change_mid_part");
        wait_ramps(1'b0, ramps_of(START) / 2);
        off_edge();
        frame = OTHER;
        @(negedge expected_sel);
        wait_ramps(1'b1, ramps_of(OTHER) / 2);
        if (length !== OTHER)
            $fatal(1, "case %s: the model holds setting %b, not %b", case_names[cases-1], length, OTHER);
        off_edge();
        frame = START;
        @(negedge expected_sel);
        wait_ramps(1'b1, 1);

        // The comparator never rises, so in RAMP the sequencer's state clock runs on the divider's ticks alone
        // and must still time each ramp out.
        begin_case("never_rises_gated");
        node_mode = SHORTED;
        wait_clocks(3 * (TIMEOUT_CYCLES + RESET_CYCLES + 1));
        node_mode = DRAWN;
        wait_clocks(200);

        // Each ramp trips in one of the first five periods after release, in turn: the first three raise
        // FAULT, the fourth and fifth are timed.
        begin_case("early_trips");
        node_mode = EARLY;
        wait_clocks(30 * (RESET_CYCLES + 10));
        node_mode = DRAWN;
        wait_clocks(200);

        // RST_N falls 20 periods into a ramp, between two of the divider's ticks, while the state clock is
        // gated off.
        begin_case("reset_mid_gated_ramp");
        node_mode = SLOW;
        @(posedge expected_ramp_en);
        wait_clocks(20);
        node_mode = DRAWN;
        off_edge();
        if (dut.state_gate.int_fwire_int_GATE !== 1'b0) begin
            failures++;
            case_failures[cases-1]++;
            $display("case %s: the state clock was not gated off when RST_N fell", case_names[cases-1]);
        end
        rst_n = 1'b0;
        wait_clocks(5);
        off_edge();
        rst_n = 1'b1;
        wait_clocks(300);

        begin_case("high_through_reset");
        raise_during_reset(0);
        wait_clocks(200);

        // The comparator rises while the node is still held, two clocks and one clock before release, so
        // that only the first readings after release see it.
        begin_case("high_two_clocks_before_release");
        raise_during_reset(RESET_CYCLES - 2);
        wait_clocks(100);

        begin_case("high_one_clock_before_release");
        raise_during_reset(RESET_CYCLES - 1);
        wait_clocks(100);

        // The comparator is high out of reset and drops ten clocks later, so WAIT holds the node until then.
        begin_case("high_out_of_reset");
        off_edge();
        stuck = 1'b1;
        pulse_reset(4);
        wait_clocks(10);
        #(uniform(CHECK_DELAY + 3.0, 80.0));
        stuck = 1'b0;
        wait_clocks(60);

        // A clean reset brings the RTL and the model back in step after a miss.
        pulse_reset(3);
        wait_clocks(100);

        // As above, but the comparator stays high past the timeout of WAIT, which raises FAULT.
        begin_case("wait_timeout");
        off_edge();
        stuck = 1'b1;
        pulse_reset(4);
        wait_clocks(TIMEOUT_CYCLES + SYNC_STAGES + RESET_CYCLES);
        #(uniform(CHECK_DELAY + 3.0, 80.0));
        stuck = 1'b0;
        wait_clocks(60);
        pulse_reset(3);
        wait_clocks(100);

        begin_case("drawn_ramps_after_reset");
        wait_clocks(600);

        // results
        for (int index = 0; index < cases; index++)
            $display("case %s: %0d mismatches", case_names[index], case_failures[index]);
        $display("coverage: %0d ramps, %0d sel toggles, %0d timeouts, %0d high at release, %0d short ramps, %0d wait timeouts, %0d resets",
                 ramps_seen, toggles, timeouts, high_at_release, short_ramps, wait_timeouts, resets);
        $display("coverage: trips read in periods 1 to 6 after release: %0d %0d %0d %0d %0d %0d", trips_in_period[1],
                 trips_in_period[2], trips_in_period[3], trips_in_period[4], trips_in_period[5], trips_in_period[6]);
        $display("coverage: swaps with 64, 16, 256 and 4 ramps a part: %0d %0d %0d %0d, %0d in the drawn ramps",
                 swaps_at[0], swaps_at[1], swaps_at[2], swaps_at[3], drawn_swaps);
        $display("coverage: %0d sel changes checked", sel_changes);
        if (toggles < 4 || timeouts < 3 || high_at_release < 3 || short_ramps < 3 || wait_timeouts < 1 || resets < 5)
            $fatal(1, "the cases fell short of their coverage");
        if (drawn_swaps < 4 || swaps_at[OTHER] < 2 || sel_changes < 4)
            $fatal(1, "the cases fell short of their coverage: too few swaps");
        for (int period = 1; period <= 5; period++)
            if (trips_in_period[period] < 3)
                $fatal(1, "the cases fell short of their coverage: %0d trips in period %0d", trips_in_period[period], period);
        $display("failures = %0d (%0d clocks checked)", failures, clocks);
        $finish;
    end

    initial begin
        wait_clocks(CLOCK_LIMIT);
        $fatal(1, "the cases ran past %0d clocks", CLOCK_LIMIT);
    end

endmodule
