// ============================================================================
// colvane_regs.sv   APB register block and its clock crossings
// ============================================================================

`timescale 1ns/1ps

module colvane_regs (
    input  logic        pclk,
    input  logic        presetn,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [4:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    input  logic        clk,
    input  logic        rst_n,
    output logic        tap_override,
    output logic        code_override,
    output logic        soft_override,
    output logic        soft_value,
    output logic        hold,
    output logic        release_entry,
    output logic        locked_entry,
    output logic        restart,
    output logic [3:0]  preset_tap,
    output logic [2:0]  preset_code,
    output logic [3:0]  verify_offset,
    output logic        fields_ready,

    input  logic [2:0]  state,
    input  logic [3:0]  tap,
    input  logic [2:0]  code,
    input  logic        locked,
    input  logic        stopped,
    input  logic        no_fit,
    input  logic [7:0]  loss_count
);

    // ------------------------------------------------------------------------
    // Map
    // ------------------------------------------------------------------------

    localparam logic [4:0] ADDR_CTRL          = 5'h00;
    localparam logic [4:0] ADDR_TAP           = 5'h04;
    localparam logic [4:0] ADDR_CODE          = 5'h08;
    localparam logic [4:0] ADDR_VERIFY_OFFSET = 5'h0c;
    localparam logic [4:0] ADDR_STATUS        = 5'h10;

    localparam logic [3:0] TAP_RESET    = 4'd7;
    localparam logic [2:0] CODE_RESET   = 3'd4;
    localparam logic [3:0] OFFSET_RESET = 4'd3;

    // ------------------------------------------------------------------------
    // Register port (pclk)
    // ------------------------------------------------------------------------

    logic [6:0] ctrl_q;
    logic [3:0] tap_q;
    logic [2:0] code_q;
    logic [3:0] offset_q;
    logic       restart_toggle_q;

    logic       access;
    logic       mapped;

    always_comb begin
        access = 1'b0;
        mapped = 1'b0;
        if (psel && penable) access = 1'b1;
        case (paddr)
            ADDR_CTRL, ADDR_TAP, ADDR_CODE, ADDR_VERIFY_OFFSET, ADDR_STATUS: mapped = 1'b1;
            default: mapped = 1'b0;
        endcase
    end

    always_ff @(posedge pclk or negedge presetn) begin
        if (!presetn) begin
            ctrl_q           <= '0;
            tap_q            <= TAP_RESET;
            code_q           <= CODE_RESET;
            offset_q         <= OFFSET_RESET;
            restart_toggle_q <= 1'b0;
        end else if (access && pwrite) begin
            case (paddr)
                ADDR_CTRL: begin
                    ctrl_q <= pwdata[6:0];
                    if (pwdata[8]) restart_toggle_q <= !restart_toggle_q;
                end
                ADDR_TAP:           tap_q    <= pwdata[3:0];
                ADDR_CODE:          code_q   <= pwdata[2:0];
                ADDR_VERIFY_OFFSET: offset_q <= pwdata[3:0];
                default: ;
            endcase
        end
    end

    // Bits that no register holds
    logic unused_pwdata;
    assign unused_pwdata = ^{pwdata[31:9], pwdata[7]};

    // ------------------------------------------------------------------------
    // Register port into clk_div8
    // ------------------------------------------------------------------------

    // Every field crosses as one word and is taken only once its synchronised
    // copy has held one value for two cycles, so a write caught between bits
    // never reaches the sequencer, and an enable never arrives ahead of the
    // value it enables.
    localparam logic [17:0] FIELD_RESET = {7'b0, TAP_RESET, CODE_RESET, OFFSET_RESET};

    logic [17:0] field_meta, field_sync, field_last, field_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            field_meta <= FIELD_RESET;
            field_sync <= FIELD_RESET;
            field_last <= FIELD_RESET;
            field_q    <= FIELD_RESET;
        end else begin
            field_meta <= {ctrl_q, tap_q, code_q, offset_q};
            field_sync <= field_meta;
            field_last <= field_sync;
            if (field_sync == field_last) field_q <= field_sync;
        end
    end

    // The first stable copy after reset is in field_q from the fourth edge on
    logic [2:0] fill_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)              fill_q <= '0;
        else if (fill_q != 3'd4) fill_q <= fill_q + 3'd1;
    end

    assign fields_ready  = fill_q == 3'd4;

    assign tap_override  = field_q[11];
    assign code_override = field_q[12];
    assign soft_override = field_q[13];
    assign soft_value    = field_q[14];
    assign hold          = field_q[15];
    assign release_entry = field_q[16];
    assign locked_entry  = field_q[17];
    assign preset_tap    = field_q[10:7];
    assign preset_code   = field_q[6:4];
    assign verify_offset = field_q[3:0];

    // The toggle is ignored until the synchroniser holds its real value, so a
    // reset of clk_div8 alone never turns an old toggle into a restart.
    logic       restart_sync;
    logic       restart_last;
    logic [1:0] primed_q;

    colvane_sync sync_restart (
        .clk      (clk),
        .rst_n    (rst_n),
        .async_in (restart_toggle_q),
        .sync_out (restart_sync)
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            restart_last <= 1'b0;
            primed_q     <= '0;
        end else begin
            restart_last <= restart_sync;
            if (primed_q != 2'd3) primed_q <= primed_q + 2'd1;
        end
    end

    assign restart = primed_q == 2'd3 && restart_sync != restart_last;

    // ------------------------------------------------------------------------
    // Status into pclk
    // ------------------------------------------------------------------------

    logic [7:0] loss_gray_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) loss_gray_q <= '0;
        else        loss_gray_q <= loss_count ^ (loss_count >> 1);
    end

    logic [9:0] status_meta, status_sync, status_last, status_q;

    always_ff @(posedge pclk or negedge presetn) begin
        if (!presetn) begin
            status_meta <= {3'd0, TAP_RESET, CODE_RESET};
            status_sync <= {3'd0, TAP_RESET, CODE_RESET};
            status_last <= {3'd0, TAP_RESET, CODE_RESET};
            status_q    <= {3'd0, TAP_RESET, CODE_RESET};
        end else begin
            status_meta <= {state, tap, code};
            status_sync <= status_meta;
            status_last <= status_sync;
            if (status_sync == status_last) status_q <= status_sync;
        end
    end

    logic [2:0] state_sync;
    logic [3:0] tap_sync;
    logic [2:0] code_sync;

    assign state_sync = status_q[9:7];
    assign tap_sync   = status_q[6:3];
    assign code_sync  = status_q[2:0];

    logic locked_sync;
    logic no_fit_sync;

    colvane_sync sync_locked (
        .clk      (pclk),
        .rst_n    (presetn),
        .async_in (locked),
        .sync_out (locked_sync)
    );

    colvane_sync sync_no_fit (
        .clk      (pclk),
        .rst_n    (presetn),
        .async_in (no_fit),
        .sync_out (no_fit_sync)
    );

    logic [7:0] gray_sync;

    for (genvar i = 0; i < 8; i++) begin : g_gray
        colvane_sync sync_gray (
            .clk      (pclk),
            .rst_n    (presetn),
            .async_in (loss_gray_q[i]),
            .sync_out (gray_sync[i])
        );
    end

    logic [7:0] loss_binary;

    always_comb begin
        for (int i = 0; i < 8; i++)
            loss_binary[i] = ^(gray_sync >> i);
    end

    // ------------------------------------------------------------------------
    // Read and response
    // ------------------------------------------------------------------------

    always_comb begin
        prdata = '0;
        if (psel && !pwrite) begin
            case (paddr)
                ADDR_CTRL:          prdata[6:0] = ctrl_q;
                ADDR_TAP:           prdata[3:0] = tap_q;
                ADDR_CODE:          prdata[2:0] = code_q;
                ADDR_VERIFY_OFFSET: prdata[3:0] = offset_q;
                ADDR_STATUS:        prdata = {8'd0, loss_binary, 1'b0, stopped, no_fit_sync,
                                              locked_sync && !stopped, 1'b0, code_sync, tap_sync,
                                              1'b0, state_sync};
                default: ;
            endcase
        end
    end

    assign pready = 1'b1;

    always_comb begin
        pslverr = 1'b0;
        if (access && !mapped) pslverr = 1'b1;
    end

endmodule
