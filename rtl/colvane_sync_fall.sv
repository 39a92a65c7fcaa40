// ============================================================================
// colvane_sync_fall.sv   Synchroniser with a falling-edge first stage
// ============================================================================

`timescale 1ns/1ps

module colvane_sync_fall (
    input  logic clk,
    input  logic rst_n,
    input  logic async_in,
    output logic sync_out
);

    logic meta;

    // The first stage samples half a cycle after arm rises, once the window
    // has closed, so a try fits in two cycles.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) meta <= 1'b0;
        else        meta <= async_in;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) sync_out <= 1'b0;
        else        sync_out <= meta;
    end

endmodule
