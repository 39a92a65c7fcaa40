// ============================================================================
// cosim_tb.sv   Loop bench's logic wrapper with pclk stopped
// ============================================================================

`timescale 1ps/1ps

// soft is a keyword from IEEE 1800-2012 on, and a port name of the logic
`begin_keywords "1800-2009"

module cosim_tb;

    // ------------------------------------------------------------------------
    // Stand-in for the macro
    // ------------------------------------------------------------------------

    // clk_div8 of a 500 MHz reference from 2 ns on, taps 1 to 7 captured in
    // every window, d_verify set, d_audit and both rails low
    localparam time DIV8_HALF = 8000;
    localparam time RUN_END   = 400000;

    logic        clk_div8 = 1'b0;
    logic [10:1] d;
    logic [14:0] to_logic;
    logic [23:0] from_logic;

    assign d        = 10'b00_0111_1111;
    assign to_logic = {clk_div8, d[1], d[2], d[3], d[4], d[5], d[6], d[7], d[8], d[9], d[10],
                       1'b1, 1'b0, 1'b0, 1'b0};

    colvane_loop_cosim #(
        .PRESET_TAP  (7),
        .PRESET_CODE (4)
    ) wrapper (
        .to_logic   (to_logic),
        .from_logic (from_logic)
    );

    initial begin
        #2000;
        forever #DIV8_HALF clk_div8 = !clk_div8;
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    time release_at = 0;
    time soft_at    = 0;
    time lock_at    = 0;
    int  stops      = 0;

    always @(posedge wrapper.startb) if (release_at == 0) release_at = $time;
    always @(negedge wrapper.soft)   if (soft_at == 0 && release_at != 0) soft_at = $time;
    always @(posedge wrapper.locked) if (lock_at == 0) lock_at = $time;
    always @(posedge wrapper.logic_core.stopped) stops++;

    initial begin
        #RUN_END;
        $display("cosim check: RELEASE at %0.1f ns, soft low at %0.1f ns, locked at %0.1f ns, %0d stops seen",
                 release_at / 1000.0, soft_at / 1000.0, lock_at / 1000.0, stops);
        if (release_at != 0 && soft_at > release_at && lock_at > soft_at && stops == 0 && wrapper.locked
            && wrapper.state == 3'd4)
            $display("cosim check: pass");
        else
            $display("cosim check: miss");
        $finish;
    end

endmodule

`end_keywords
