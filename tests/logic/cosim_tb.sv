// ============================================================================
// cosim_tb.sv   Loop bench's logic wrapper at each entry, pclk stopped
// ============================================================================

`timescale 1ps/1ps

// soft is a keyword from IEEE 1800-2012 on, and a port name of the logic
`begin_keywords "1800-2009"

// One wrapper on a stand-in for the macro: clk_div8 of a 500 MHz reference
// from 2.5 ns on, taps 1 to 7 captured in every window, d_verify set while sel
// selects tap 7 or below, d_audit and both rails low
module cosim_case #(
    parameter int ENTRY       = 1,
    parameter int PRESET_TAP  = 7,
    parameter int PRESET_CODE = 4
) (
    output logic done,
    output logic pass
);

    localparam time DIV8_HALF = 8000;
    localparam time RUN_END   = 1000000;

    logic        clk_div8 = 1'b0;
    logic [10:1] d;
    logic        d_verify;
    logic [14:0] to_logic;
    logic [23:0] from_logic;

    // Pins as the macro sees them
    logic        pin_setupb, pin_startb, pin_soft, pin_arm;
    logic [10:3] pin_sel;
    logic [2:0]  pin_cap;

    assign {pin_setupb, pin_startb, pin_soft, pin_arm} = from_logic[23:20];
    assign {pin_sel[3], pin_sel[4], pin_sel[5], pin_sel[6], pin_sel[7], pin_sel[8], pin_sel[9], pin_sel[10]}
        = from_logic[19:12];
    assign pin_cap = from_logic[11:9];

    assign d        = 10'b00_0111_1111;
    assign d_verify = |pin_sel[7:3];
    assign to_logic = {clk_div8, d[1], d[2], d[3], d[4], d[5], d[6], d[7], d[8], d[9], d[10],
                       d_verify, 1'b0, 1'b0, 1'b0};

    colvane_loop_cosim #(
        .PRESET_TAP  (PRESET_TAP),
        .PRESET_CODE (PRESET_CODE),
        .ENTRY       (ENTRY)
    ) wrapper (
        .to_logic   (to_logic),
        .from_logic (from_logic)
    );

    initial begin
        #2500;
        forever #DIV8_HALF clk_div8 = !clk_div8;
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    time release_at = 0;
    time soft_at    = 0;
    time lock_at    = 0;
    time start_at   = 0;
    int  stops      = 0;
    int  searches   = 0;
    int  releases   = 0;
    int  held_miss  = 0;

    always @(posedge wrapper.startb) if (release_at == 0) release_at = $time;
    always @(negedge wrapper.soft)   if (soft_at == 0 && release_at != 0) soft_at = $time;
    always @(posedge wrapper.locked) if (lock_at == 0) lock_at = $time;
    always @(posedge pin_startb)     if (start_at == 0) start_at = $time;
    always @(posedge wrapper.logic_core.stopped) stops++;
    always @(wrapper.state) begin
        if (wrapper.state == 3'd1) searches++;
        if (wrapper.state == 3'd3) releases++;
    end

    // Held pins up to the entry: vctrl must never be pulled to vtop.
    always @(from_logic)
        if (ENTRY == 2 && $time > 0 && (!pin_setupb || pin_soft || (start_at == 0 &&
            (pin_startb || pin_arm || pin_sel != 8'(1 << (PRESET_TAP - 3)) || pin_cap != 3'(PRESET_CODE)))))
            held_miss++;

    string summary;

    initial begin
        done = 1'b0;
        pass = 1'b0;
        #RUN_END;
        case (ENTRY)
            0: begin
                summary = $sformatf("RELEASE at %0.1f ns, soft low at %0.1f ns, locked at %0.1f ns on tap %0d, %0d searches",
                                    release_at / 1000.0, soft_at / 1000.0, lock_at / 1000.0, wrapper.tap, searches);
                pass = searches == 1 && release_at != 0 && soft_at > release_at && lock_at > soft_at
                       && wrapper.tap == 4'd7 && pin_sel == 8'b0001_0000;
            end
            1: begin
                summary = $sformatf("RELEASE at %0.1f ns, soft low at %0.1f ns, locked at %0.1f ns",
                                    release_at / 1000.0, soft_at / 1000.0, lock_at / 1000.0);
                pass = release_at != 0 && soft_at > release_at && lock_at > soft_at && searches == 0;
            end
            default: begin
                summary = $sformatf("pins handed over and locked at %0.1f ns on tap %0d, code %0d, %0d held-pin misses, %0d searches, %0d RELEASE entries",
                                    start_at / 1000.0, wrapper.tap, wrapper.cap, held_miss, searches, releases);
                pass = start_at != 0 && lock_at == start_at && release_at == start_at && held_miss == 0
                       && searches == 0 && releases == 0 && !wrapper.soft && wrapper.tap == 4'(PRESET_TAP)
                       && wrapper.cap == 3'(PRESET_CODE);
            end
        endcase
        pass = pass && stops == 0 && wrapper.locked && wrapper.state == 3'd4;
        $display("cosim check: entry %0d %s  %s, %0d stops seen, final state %0d", ENTRY, pass ? "pass" : "miss",
                 summary, stops, wrapper.state);
        done = 1'b1;
    end

endmodule

module cosim_tb;

    logic [2:0] done, pass;

    cosim_case #(.ENTRY(0)) search_entry (.done(done[0]), .pass(pass[0]));
    cosim_case #(.ENTRY(1)) release_entry (.done(done[1]), .pass(pass[1]));
    cosim_case #(.ENTRY(2), .PRESET_TAP(6), .PRESET_CODE(2)) locked_entry (.done(done[2]), .pass(pass[2]));

    initial begin
        wait (&done);
        #1;
        if (&pass)
            $display("cosim check: pass");
        else
            $display("cosim check: miss");
        $finish;
    end

endmodule

`end_keywords
