// ============================================================================
// colvane_stop_detect.sv   Reference stop detector on the register clock
// ============================================================================

`timescale 1ns/1ps

module colvane_stop_detect (
    input  logic clk,
    input  logic rst_n,
    input  logic pclk,
    input  logic stop_taken,
    output logic stop_request,
    output logic stopped
);

    // ------------------------------------------------------------------------
    // Limits
    // ------------------------------------------------------------------------

    // pclk cycles with no clk_div8 edge seen before the reference counts as
    // stopped. clk_div8 changes every four reference cycles, at most two
    // pclk cycles apart at 250 MHz with pclk at 100 MHz.
    localparam logic [3:0] STOP_CYCLES = 4'd8;

    // ------------------------------------------------------------------------
    // Beats on clk_div8
    // ------------------------------------------------------------------------

    // One toggle on each edge of clk_div8. Each runs at a sixteenth of the
    // reference, so pclk samples it without aliasing, yet together they
    // change every four reference cycles.
    logic beat_rise_q;
    logic beat_fall_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) beat_rise_q <= 1'b0;
        else        beat_rise_q <= !beat_rise_q;
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) beat_fall_q <= 1'b0;
        else        beat_fall_q <= !beat_fall_q;
    end

    // ------------------------------------------------------------------------
    // pclk side
    // ------------------------------------------------------------------------

    // Held in reset with the clk_div8 side, so that the toggles of both sides
    // start equal, and nothing counts while the logic is in reset.
    logic prst_n;

    colvane_reset_sync reset_sync (
        .clk        (pclk),
        .rst_n      (rst_n),
        .rst_sync_n (prst_n)
    );

    logic beat_rise_sync;
    logic beat_fall_sync;
    logic taken_sync;

    colvane_sync sync_beat_rise (
        .clk      (pclk),
        .rst_n    (prst_n),
        .async_in (beat_rise_q),
        .sync_out (beat_rise_sync)
    );

    colvane_sync sync_beat_fall (
        .clk      (pclk),
        .rst_n    (prst_n),
        .async_in (beat_fall_q),
        .sync_out (beat_fall_sync)
    );

    colvane_sync sync_taken (
        .clk      (pclk),
        .rst_n    (prst_n),
        .async_in (stop_taken),
        .sync_out (taken_sync)
    );

    logic       rise_last_q;
    logic       fall_last_q;
    logic [3:0] idle_q, idle_n;
    logic       request_q;
    logic       stopped_q;

    always_comb begin
        idle_n = idle_q;
        if (beat_rise_sync != rise_last_q || beat_fall_sync != fall_last_q) idle_n = '0;
        else if (idle_q != STOP_CYCLES)                                     idle_n = idle_q + 4'd1;
    end

    // A stop flips the request toggle. stopped clears only once the sequencer
    // has taken that request, on the clk_div8 edge on which its own lock
    // falls, so the locked pin cannot rise between the two.
    always_ff @(posedge pclk or negedge prst_n) begin
        if (!prst_n) begin
            rise_last_q <= 1'b0;
            fall_last_q <= 1'b0;
            idle_q      <= '0;
            request_q   <= 1'b0;
            stopped_q   <= 1'b0;
        end else begin
            rise_last_q <= beat_rise_sync;
            fall_last_q <= beat_fall_sync;
            idle_q      <= idle_n;
            if (!stopped_q && idle_n == STOP_CYCLES) begin
                stopped_q <= 1'b1;
                request_q <= !request_q;
            end else if (stopped_q && taken_sync == request_q) begin
                stopped_q <= 1'b0;
            end
        end
    end

    assign stopped = stopped_q;

    // ------------------------------------------------------------------------
    // Request into clk_div8
    // ------------------------------------------------------------------------

    colvane_sync sync_request (
        .clk      (clk),
        .rst_n    (rst_n),
        .async_in (request_q),
        .sync_out (stop_request)
    );

endmodule
