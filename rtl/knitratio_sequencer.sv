// Ramp sequencer of the knitratio converter.
// It holds the ramp node in reset for RESET_CYCLES clocks, releases a ramp on a rising clock edge and ends
// it when the synchronised comparator output rises, or after TIMEOUT_CYCLES with FAULT raised. After RAMPS
// ramps of one capacitor it selects the other. Out of the asynchronous reset it waits in WAIT, with the
// ramp node held, until the comparator reads low.

`timescale 1ns / 1ps

module knitratio_sequencer #(
    parameter int RAMPS = 64,
    parameter int RESET_CYCLES = 4,
    parameter int TIMEOUT_CYCLES = 64
) (
    input  logic clk,
    input  logic rst_n,
    input  logic cmp,
    output logic rst,
    output logic ramp_en,
    output logic sel,
    output logic fault
);

    typedef enum logic [1:0] {
        WAIT  = 2'd0,
        RESET = 2'd1,
        RAMP  = 2'd2
    } state_t;

    localparam int COUNT_BITS = $clog2(TIMEOUT_CYCLES + RESET_CYCLES + 1);
    localparam int RAMP_BITS = $clog2(RAMPS + 1);

    state_t state;
    logic [COUNT_BITS-1:0] cycles;
    logic [RAMP_BITS-1:0] ramps;
    logic reset_meta, reset_sync;
    logic cmp_meta, cmp_sync;
    logic high_at_release;

    // reset release synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_sync <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_sync <= reset_meta;
        end
    end

    // comparator synchroniser
    // It has no reset and samples through the system's reset, so WAIT reads the comparator as it is
    // from its first cycle. A cleared synchroniser read low and let the first ramp start on a high CMP.
    always_ff @(posedge clk) begin
        cmp_meta <= cmp;
        cmp_sync <= cmp_meta;
    end

    // sequence
    always_ff @(posedge clk or negedge reset_sync) begin
        if (!reset_sync) begin
            state <= WAIT;
            cycles <= '0;
            ramps <= '0;
            rst <= 1'b1;
            ramp_en <= 1'b0;
            sel <= 1'b0;
            fault <= 1'b0;
            high_at_release <= 1'b0;
        end else begin
            case (state)
                WAIT: begin
                    cycles <= cycles + 1'b1;
                    if (!cmp_sync || cycles == COUNT_BITS'(TIMEOUT_CYCLES - 1)) begin
                        fault <= cmp_sync;
                        state <= RESET;
                        cycles <= '0;
                    end
                end

                RESET: begin
                    cycles <= cycles + 1'b1;
                    if (cycles == COUNT_BITS'(RESET_CYCLES - 1)) begin
                        state <= RAMP;
                        cycles <= '0;
                        rst <= 1'b0;
                        ramp_en <= 1'b1;
                        fault <= 1'b0;
                        high_at_release <= cmp_sync;
                    end
                end

                RAMP: begin
                    cycles <= cycles + 1'b1;
                    if (cmp_sync || cycles == COUNT_BITS'(TIMEOUT_CYCLES - 1)) begin
                        // The first two readings in RAMP were sampled at or before the release edge, so a
                        // trip seen there was high at release. It is reported, not timed.
                        fault <= !cmp_sync || high_at_release || cycles < COUNT_BITS'(2);
                        state <= RESET;
                        cycles <= '0;
                        rst <= 1'b1;
                        ramp_en <= 1'b0;
                        if (ramps == RAMP_BITS'(RAMPS - 1)) begin
                            ramps <= '0;
                            sel <= !sel;
                        end else begin
                            ramps <= ramps + 1'b1;
                        end
                    end
                end

                default: begin
                    state <= WAIT;
                    rst <= 1'b1;
                    ramp_en <= 1'b0;
                end
            endcase
        end
    end

endmodule
