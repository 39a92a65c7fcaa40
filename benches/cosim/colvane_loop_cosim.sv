// ============================================================================
// colvane_loop_cosim.sv   Logic of the transistor loop bench, for d_cosim
// ============================================================================

`timescale 1ps/1ps

// soft is a keyword from IEEE 1800-2012 on, and a port name of the logic
`begin_keywords "1800-2009"

// d_cosim maps the first node of each bridge vector to the most significant
// bit, so both vectors are listed here in the order of the deck's bridges.
// ENTRY selects the start: 0 the logic's own search, 1 release_entry on the
// presets, 2 locked_entry on the presets with the macro's pins held.
module colvane_loop_cosim #(
    parameter int PRESET_TAP  = 7,
    parameter int PRESET_CODE = 4,
    parameter int ENTRY       = 1
) (
    input  logic [14:0] to_logic,
    output logic [23:0] from_logic
);

    // ------------------------------------------------------------------------
    // Macro side
    // ------------------------------------------------------------------------

    logic        clk_div8;
    logic [10:1] d;
    logic        d_verify, d_audit, rail_hi, rail_lo;

    assign {clk_div8, d[1], d[2], d[3], d[4], d[5], d[6], d[7], d[8], d[9], d[10],
            d_verify, d_audit, rail_hi, rail_lo} = to_logic;

    logic        setupb, startb, soft, arm, locked, no_fit;
    logic [10:3] sel;
    logic [2:0]  cap, state;
    logic [3:0]  tap;

    // Pins held for the locked entry, until the logic is in LOCKED
    localparam int HELD_TAP = PRESET_TAP < 3 ? 3 : PRESET_TAP > 10 ? 10 : PRESET_TAP;

    localparam logic [10:3] HELD_SEL  = 8'(1 << (HELD_TAP - 3));
    localparam logic [2:0]  HELD_CODE = 3'(PRESET_CODE);

    logic        handed = ENTRY != 2;
    logic        pin_setupb, pin_startb, pin_soft, pin_arm;
    logic [10:3] pin_sel;
    logic [2:0]  pin_cap;

    assign pin_setupb = handed ? setupb : 1'b1;
    assign pin_startb = handed ? startb : 1'b0;
    assign pin_soft   = handed ? soft   : 1'b0;
    assign pin_arm    = handed ? arm    : 1'b0;
    assign pin_sel    = handed ? sel    : HELD_SEL;
    assign pin_cap    = handed ? cap    : HELD_CODE;

    assign from_logic = {pin_setupb, pin_startb, pin_soft, pin_arm,
                         pin_sel[3], pin_sel[4], pin_sel[5], pin_sel[6], pin_sel[7], pin_sel[8], pin_sel[9],
                         pin_sel[10], pin_cap[2], pin_cap[1], pin_cap[0], locked, no_fit, state, tap};

    // ------------------------------------------------------------------------
    // Register port, on the bench's own clock
    // ------------------------------------------------------------------------

    localparam logic [4:0] CTRL   = 5'h00;
    localparam logic [4:0] TAP    = 5'h04;
    localparam logic [4:0] CODE   = 5'h08;

    localparam logic [31:0] RELEASE_ENTRY = 32'h20;
    localparam logic [31:0] LOCKED_ENTRY  = 32'h40;

    localparam time PCLK_HALF = 250;

    logic        rst_n, presetn;
    logic        pclk = 1'b0;
    logic        pclk_running = 1'b1;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [4:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic [31:0] prdata;
    logic        pready, pslverr;

    // ------------------------------------------------------------------------
    // Logic clock: a bench clock until the first SETUP cycles are done
    // ------------------------------------------------------------------------
    // The logic leaves reset through two synchroniser stages and then counts
    // four SETUP cycles, about 100 ns of clk_div8 in which the macro only holds
    // vctrl at vtop. The bench clocks those cycles on its own clock, before the
    // macro's first clk_div8 edges, and hands the logic to clk_div8 while it
    // is low, once the reference has run for HANDOVER_PS. The first clk_div8
    // edge after that is the one on which the logic leaves SETUP, so RELEASE
    // (DETECT, or LOCKED, by ENTRY) starts on the macro's own clock edge, as
    // in the product. The path from reset through SETUP is the logic's own;
    // the logic bench and the Icarus reset test run it on their clocks.

    localparam time PREROLL_HALF = 100;
    localparam time HANDOVER_PS  = 10000;
    localparam int  PREROLL_MAX  = 32;

    logic preroll     = 1'b1;
    logic preroll_clk = 1'b0;
    logic clk_logic;

    assign clk_logic = preroll ? preroll_clk : clk_div8;

    // Last cycle of SETUP: the next clock edge leaves it. A locked entry
    // leaves only once sel and cap hold the presets.
    function automatic logic setup_done();
        return logic_core.sequencer.state_q == 3'd0 && logic_core.sequencer.step_q == 2'd3
               && logic_core.fields_ready && (ENTRY != 2 || logic_core.sequencer.presets_held);
    endfunction

    // The clock stops once the presets are loaded, to keep the event count low.
    always begin
        #PCLK_HALF;
        if (pclk_running) pclk = ~pclk;
        else wait (pclk_running);
    end

    colvane_logic logic_core (
        .clk_div8 (clk_logic),
        .rst_n    (rst_n),
        .d        (d),
        .d_verify (d_verify),
        .d_audit  (d_audit),
        .rail_hi  (rail_hi),
        .rail_lo  (rail_lo),
        .setupb   (setupb),
        .startb   (startb),
        .soft     (soft),
        .arm      (arm),
        .sel      (sel),
        .cap      (cap),
        .locked   (locked),
        .no_fit   (no_fit),
        .state    (state),
        .tap      (tap),
        .pclk     (pclk),
        .presetn  (presetn),
        .psel     (psel),
        .penable  (penable),
        .pwrite   (pwrite),
        .paddr    (paddr),
        .pwdata   (pwdata),
        .prdata   (prdata),
        .pready   (pready),
        .pslverr  (pslverr)
    );

    // ------------------------------------------------------------------------
    // APB transfers
    // ------------------------------------------------------------------------

    task automatic transfer(input logic write, input logic [4:0] address,
                            input logic [31:0] value, output logic [31:0] result);
        @(negedge pclk);
        psel    = 1'b1;
        penable = 1'b0;
        pwrite  = write;
        paddr   = address;
        pwdata  = value;
        @(negedge pclk);
        penable = 1'b1;
        do @(posedge pclk); while (!pready);
        result = prdata;
        if (pslverr)
            $display("cosim: error: slave error at address 0x%02h", address);
        @(negedge pclk);
        psel    = 1'b0;
        penable = 1'b0;
        pwrite  = 1'b0;
    endtask

    task automatic write_register(input logic [4:0] address, input logic [31:0] value);
        logic [31:0] ignored;
        transfer(1'b1, address, value, ignored);
    endtask

    task automatic check_register(input logic [4:0] address, input logic [31:0] mask,
                                  input logic [31:0] expected);
        logic [31:0] value;
        transfer(1'b0, address, '0, value);
        $display("cosim: register 0x%02h reads 0x%08h", address, value);
        if ((value & mask) !== expected)
            $display("cosim: error: register 0x%02h reads 0x%08h, expected 0x%08h", address,
                     value & mask, expected);
    endtask

    // ------------------------------------------------------------------------
    // Preset load, then reset release
    // ------------------------------------------------------------------------
    // Both resets fall after time zero, so that every flop sees the edge. The
    // presets are written while rst_n is still held, so the first SETUP after
    // its release takes them, as the datasheet states.

    initial begin
        #(PCLK_HALF / 50);
        rst_n   = 1'b0;
        presetn = 1'b0;
        #(PCLK_HALF / 5);
        presetn = 1'b1;

        if (ENTRY == 1) begin
            write_register(TAP, PRESET_TAP);
            write_register(CODE, PRESET_CODE);
            write_register(CTRL, RELEASE_ENTRY);
            $display("cosim: %.3f ns: presets written (tap %0d, code %0d, release_entry)",
                     $realtime / 1000.0, PRESET_TAP, PRESET_CODE);
            check_register(TAP, 32'hf, PRESET_TAP);
            check_register(CODE, 32'h7, PRESET_CODE);
            check_register(CTRL, 32'h1ff, RELEASE_ENTRY);
        end else if (ENTRY == 2) begin
            write_register(TAP, PRESET_TAP);
            write_register(CODE, PRESET_CODE);
            write_register(CTRL, LOCKED_ENTRY);
            $display("cosim: %.3f ns: presets written (tap %0d, code %0d, locked_entry)",
                     $realtime / 1000.0, PRESET_TAP, PRESET_CODE);
            check_register(TAP, 32'hf, PRESET_TAP);
            check_register(CODE, 32'h7, PRESET_CODE);
            check_register(CTRL, 32'h1ff, LOCKED_ENTRY);
        end else if (ENTRY == 0) begin
            $display("cosim: %.3f ns: no presets, the logic searches its tap", $realtime / 1000.0);
            check_register(CTRL, 32'h1ff, 32'h0);
        end else begin
            $display("cosim: error: ENTRY %0d, which is not 0, 1 or 2", ENTRY);
        end
        pclk_running = 1'b0;

        rst_n = 1'b1;
        $display("cosim: %.3f ns: reset released", $realtime / 1000.0);

        for (int cycle = 0; cycle < PREROLL_MAX && !setup_done(); cycle++) begin
            #PREROLL_HALF preroll_clk = 1'b1;
            #PREROLL_HALF preroll_clk = 1'b0;
        end
        if (!setup_done())
            $display("cosim: error: the logic did not reach the last SETUP cycle on the bench clock");
        $display("cosim: %.3f ns: last SETUP cycle reached on the bench clock", $realtime / 1000.0);

        if ($time < HANDOVER_PS) #(HANDOVER_PS - $time);
        wait (clk_div8 === 1'b0);
        if (!setup_done())
            $display("cosim: error: the logic left its last SETUP cycle before the handover");
        preroll = 1'b0;
        $display("cosim: %.3f ns: logic clocked by clk_div8", $realtime / 1000.0);
    end

    // ------------------------------------------------------------------------
    // Locked entry: the pins pass to the logic on the edge that enters LOCKED
    // ------------------------------------------------------------------------

    always @(state)
        if (!handed && rst_n && state == 3'd4) begin
            handed = 1'b1;
            $display("cosim: %.3f ns: locked entry, pins handed to the logic", $realtime / 1000.0);
        end

    // The logic's pins settle in the same time step as its state.
    always @(posedge handed)
        if (ENTRY == 2) begin
            #1;
            if (sel !== HELD_SEL || cap !== HELD_CODE || setupb !== 1'b1 || startb !== 1'b1 || soft !== 1'b0)
                $display("cosim: error: %.3f ns: the logic left the held pins at the entry (sel %b, cap %0d, setupb %b, startb %b, soft %b)",
                         $realtime / 1000.0, sel, cap, setupb, startb, soft);
        end

    // Every output must be a defined level once the logic leaves reset.
    always @(from_logic)
        if (rst_n && $isunknown(from_logic))
            $display("cosim: error: %.3f ns: unknown output %b", $realtime / 1000.0, from_logic);

    // ------------------------------------------------------------------------
    // State trace
    // ------------------------------------------------------------------------

    function automatic string state_name(input logic [2:0] value);
        case (value)
            3'd0:    return "SETUP";
            3'd1:    return "DETECT";
            3'd2:    return "VERIFY";
            3'd3:    return "RELEASE";
            3'd4:    return "LOCKED";
            default: return $sformatf("%b", value);
        endcase
    endfunction

    always @(state, tap, cap, locked, no_fit, soft)
        if (rst_n)
            $display("cosim: %.3f ns: state %s tap %0d code %0d locked %b no_fit %b soft %b",
                     $realtime / 1000.0, state_name(state), tap, cap, locked, no_fit, soft);

endmodule

`end_keywords
