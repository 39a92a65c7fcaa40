// ============================================================================
// colvane_logic.sv   Control logic of the Colvane DLL
// ============================================================================

`timescale 1ns/1ps

// soft is a keyword from IEEE 1800-2012 on, and a fixed port name here
`begin_keywords "1800-2009"

module colvane_logic (
    input  logic        clk_div8,
    input  logic        rst_n,
    input  logic [10:1] d,
    input  logic        d_verify,
    input  logic        d_audit,
    input  logic        rail_hi,
    input  logic        rail_lo,
    output logic        setupb,
    output logic        startb,
    output logic        soft,
    output logic        arm,
    output logic [10:3] sel,
    output logic [2:0]  cap,
    output logic        locked,
    output logic        no_fit,
    output logic [2:0]  state,
    output logic [3:0]  tap,
    input  logic        pclk,
    input  logic        presetn,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [4:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr
);

    // ------------------------------------------------------------------------
    // Reset
    // ------------------------------------------------------------------------

    logic rst_sync_n;

    colvane_reset_sync reset_sync (
        .clk        (clk_div8),
        .rst_n      (rst_n),
        .rst_sync_n (rst_sync_n)
    );

    // ------------------------------------------------------------------------
    // Latches and rails into clk_div8
    // ------------------------------------------------------------------------

    logic [10:1] d_sync;
    logic        d_verify_sync;
    logic        d_audit_sync;
    logic        rail_hi_sync;
    logic        rail_lo_sync;

    for (genvar i = 1; i <= 10; i++) begin : g_d
        colvane_sync_fall sync_d (
            .clk      (clk_div8),
            .rst_n    (rst_sync_n),
            .async_in (d[i]),
            .sync_out (d_sync[i])
        );
    end

    colvane_sync_fall sync_d_verify (
        .clk      (clk_div8),
        .rst_n    (rst_sync_n),
        .async_in (d_verify),
        .sync_out (d_verify_sync)
    );

    colvane_sync_fall sync_d_audit (
        .clk      (clk_div8),
        .rst_n    (rst_sync_n),
        .async_in (d_audit),
        .sync_out (d_audit_sync)
    );

    colvane_sync sync_rail_hi (
        .clk      (clk_div8),
        .rst_n    (rst_sync_n),
        .async_in (rail_hi),
        .sync_out (rail_hi_sync)
    );

    colvane_sync sync_rail_lo (
        .clk      (clk_div8),
        .rst_n    (rst_sync_n),
        .async_in (rail_lo),
        .sync_out (rail_lo_sync)
    );

    // ------------------------------------------------------------------------
    // Reference stop
    // ------------------------------------------------------------------------

    logic stop_request;
    logic stop_taken;
    logic stopped;

    colvane_stop_detect stop_detect (
        .clk          (clk_div8),
        .rst_n        (rst_sync_n),
        .pclk         (pclk),
        .stop_taken   (stop_taken),
        .stop_request (stop_request),
        .stopped      (stopped)
    );

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------

    logic       tap_override;
    logic       code_override;
    logic       soft_override;
    logic       soft_value;
    logic       hold;
    logic       release_entry;
    logic       locked_entry;
    logic       restart;
    logic [3:0] preset_tap;
    logic       fields_ready;
    logic [2:0] preset_code;
    logic [3:0] verify_offset;
    logic [7:0] loss_count;
    logic       lock_declared;

    colvane_regs regs (
        .pclk          (pclk),
        .presetn       (presetn),
        .psel          (psel),
        .penable       (penable),
        .pwrite        (pwrite),
        .paddr         (paddr),
        .pwdata        (pwdata),
        .prdata        (prdata),
        .pready        (pready),
        .pslverr       (pslverr),
        .clk           (clk_div8),
        .rst_n         (rst_sync_n),
        .tap_override  (tap_override),
        .code_override (code_override),
        .soft_override (soft_override),
        .soft_value    (soft_value),
        .hold          (hold),
        .release_entry (release_entry),
        .locked_entry  (locked_entry),
        .restart       (restart),
        .preset_tap    (preset_tap),
        .preset_code   (preset_code),
        .verify_offset (verify_offset),
        .fields_ready  (fields_ready),
        .state         (state),
        .tap           (tap),
        .code          (cap),
        .locked        (lock_declared),
        .stopped       (stopped),
        .no_fit        (no_fit),
        .loss_count    (loss_count)
    );

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    colvane_sequencer sequencer (
        .clk           (clk_div8),
        .rst_n         (rst_sync_n),
        .d_sync        (d_sync),
        .d_verify_sync (d_verify_sync),
        .d_audit_sync  (d_audit_sync),
        .rail_hi_sync  (rail_hi_sync),
        .rail_lo_sync  (rail_lo_sync),
        .stop_request  (stop_request),
        .tap_override  (tap_override),
        .code_override (code_override),
        .soft_override (soft_override),
        .soft_value    (soft_value),
        .hold          (hold),
        .release_entry (release_entry),
        .locked_entry  (locked_entry),
        .restart       (restart),
        .preset_tap    (preset_tap),
        .preset_code   (preset_code),
        .verify_offset (verify_offset),
        .fields_ready  (fields_ready),
        .setupb        (setupb),
        .startb        (startb),
        .soft          (soft),
        .arm           (arm),
        .sel           (sel),
        .cap           (cap),
        .locked        (lock_declared),
        .stop_taken    (stop_taken),
        .no_fit        (no_fit),
        .state         (state),
        .tap           (tap),
        .loss_count    (loss_count)
    );

    // stopped clears only after lock_declared has fallen, and lock_declared
    // rises only while clk_div8 runs, so the pin never pulses high between.
    assign locked = lock_declared && !stopped;

endmodule

`end_keywords
