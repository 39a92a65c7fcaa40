// ============================================================================
// smoke_tb.sv   Sequence smoke test of colvane_logic
// ============================================================================

`timescale 1ns/1ps

// soft is a keyword from IEEE 1800-2012 on, and a port name of colvane_logic
`begin_keywords "1800-2009"

module smoke_tb;

    localparam logic [2:0] SETUP   = 3'd0;
    localparam logic [2:0] DETECT  = 3'd1;
    localparam logic [2:0] VERIFY  = 3'd2;
    localparam logic [2:0] RELEASE = 3'd3;
    localparam logic [2:0] LOCKED  = 3'd4;

    localparam logic [4:0] CTRL          = 5'h00;
    localparam logic [4:0] TAP           = 5'h04;
    localparam logic [4:0] CODE          = 5'h08;
    localparam logic [4:0] VERIFY_OFFSET = 5'h0c;
    localparam logic [4:0] STATUS        = 5'h10;

    // ------------------------------------------------------------------------
    // Device
    // ------------------------------------------------------------------------

    logic        clk_div8 = 1'b0;
    logic        pclk     = 1'b0;
    logic        rst_n    = 1'b0;
    logic        presetn  = 1'b0;
    logic [10:1] d;
    logic        d_verify;
    logic        d_audit  = 1'b0;
    logic        rail_hi  = 1'b0;
    logic        rail_lo  = 1'b0;
    logic        psel     = 1'b0;
    logic        penable  = 1'b0;
    logic        pwrite   = 1'b0;
    logic [4:0]  paddr    = '0;
    logic [31:0] pwdata   = '0;

    logic        setupb;
    logic        startb;
    logic        soft;
    logic        arm;
    logic [10:3] sel;
    logic [2:0]  cap;
    logic        locked;
    logic        no_fit;
    logic [2:0]  state;
    logic [3:0]  tap;
    logic [31:0] prdata;
    logic        pready;
    logic        pslverr;

    colvane_logic dut (
        .clk_div8 (clk_div8),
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

    // clk_div8 stops at its present level while div8_running is low
    logic div8_running = 1'b1;

    always #8.0 if (div8_running) clk_div8 = !clk_div8;
    always #3.7 pclk = !pclk;

    realtime div8_edge_time = 0.0;

    always @(clk_div8) div8_edge_time = $realtime;

    // ------------------------------------------------------------------------
    // Stand-in for the edge detector
    // ------------------------------------------------------------------------

    // Taps up to detect_last are captured; taps up to fit_last pass VERIFY
    int detect_last = 8;
    int fit_last    = 6;

    always_comb begin
        for (int i = 1; i <= 10; i++) d[i] = i <= detect_last;
        d_verify = int'(tap) <= fit_last;
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    int failures = 0;
    int checks   = 0;

    task automatic check(input logic condition, input string what);
        checks++;
        if (condition !== 1'b1) begin
            failures++;
            $display("smoke test: miss at %.1f ns: %s (state %0d, tap %0d, cap %0d, no_fit %b)",
                     $realtime, what, state, tap, cap, no_fit);
        end
    endtask

    // Every try's tap, in order
    int tries [$];

    always @(posedge clk_div8) begin
        logic [2:0]  state_before;
        logic [10:3] sel_before;
        logic [2:0]  cap_before;
        state_before = state;
        sel_before   = sel;
        cap_before   = cap;
        #1;
        if (rst_n) begin
            if ($countones(sel) != 1) check(1'b0, "sel one-hot");
            if ((sel != sel_before || cap != cap_before) && state_before != SETUP && state != VERIFY)
                check(1'b0, "sel or cap changed outside SETUP and VERIFY");
            if ((sel != sel_before || cap != cap_before) && (state == RELEASE || state == LOCKED))
                check(1'b0, "sel or cap changed as startb rose");
            if (state == VERIFY && arm) tries.push_back(int'(tap));
        end
    end

    function automatic string tried();
        string text = "";
        foreach (tries[i]) text = {text, i == 0 ? "" : " ", $sformatf("%0d", tries[i])};
        return text;
    endfunction

    task automatic cycles(input int count);
        repeat (count) @(posedge clk_div8);
        #2;
    endtask

    task automatic wait_state(input logic [2:0] target, input int limit, output int taken);
        taken = 0;
        while (state !== target && taken < limit) begin
            cycles(1);
            taken++;
        end
        check(state === target, $sformatf("state %0d reached within %0d cycles", target, limit));
    endtask

    // ------------------------------------------------------------------------
    // Register port
    // ------------------------------------------------------------------------

    task automatic apb(input logic write, input logic [4:0] address, input logic [31:0] data,
                       output logic [31:0] read, output logic error);
        @(posedge pclk);
        psel    <= 1'b1;
        pwrite  <= write;
        paddr   <= address;
        pwdata  <= data;
        @(posedge pclk);
        penable <= 1'b1;
        @(negedge pclk);
        read  = prdata;
        error = pslverr;
        @(posedge pclk);
        psel    <= 1'b0;
        penable <= 1'b0;
    endtask

    task automatic write(input logic [4:0] address, input logic [31:0] data);
        logic [31:0] read;
        logic        error;
        apb(1'b1, address, data, read, error);
        check(!error, $sformatf("write to %h accepted", address));
    endtask

    task automatic read(input logic [4:0] address, output logic [31:0] data);
        logic error;
        apb(1'b0, address, '0, data, error);
    endtask

    task automatic restart_with(input logic [31:0] control);
        write(CTRL, control | 32'h100);
        cycles(6);
        tries.delete();
    endtask

    // ------------------------------------------------------------------------
    // Handover and reference stops
    // ------------------------------------------------------------------------

    // From the first cycle of RELEASE, with every audit good but, when bad
    // is set, the one armed two cycles after soft falls
    task automatic handover(input logic bad);
        int since = 0;
        int fell  = -1;
        check(soft, "soft high as RELEASE starts");
        while (state == RELEASE && since < 40) begin
            if (fell < 0 && !soft) fell = since;
            if (fell >= 0) check(!soft, "soft stays low once it has fallen in RELEASE");
            if (bad && fell >= 0 && since == fell + 2) d_audit = 1'b1;
            if (bad && fell >= 0 && since == fell + 3) d_audit = 1'b0;
            cycles(1);
            since++;
        end
        check(fell == 4, $sformatf("soft falls on the second good audit, 4 cycles into RELEASE (%0d)", fell));
        check(state == LOCKED && locked && !soft, "LOCKED after the handover");
        check(since == (bad ? 16 : 12), $sformatf("lock %0d cycles into RELEASE, %0d expected", since,
                                                  bad ? 16 : 12));
    endtask

    // Stops clk_div8 at one level for 400 ns while locked, and checks that
    // locked and STATUS.locked fall within 11 pclk cycles of its last edge and
    // rise only with the next lock. With held set, hold is on and is cleared
    // after the stop.
    task automatic stop_clock(input logic level, input logic held);
        realtime     last;
        realtime     fell = -1.0;
        logic [31:0] status_start;
        logic [31:0] status_stop;
        logic [31:0] status_end;
        int          relock;
        read(STATUS, status_start);
        check(state == LOCKED && locked, "locked before the stop");
        if (level) @(posedge clk_div8);
        else       @(negedge clk_div8);
        #0.1;
        div8_running = 1'b0;
        last = div8_edge_time;
        while ($realtime - last < 400.0) begin
            #0.1;
            if (fell < 0.0 && !locked) fell = $realtime;
        end
        check(fell > 0.0 && fell - last <= 11 * 7.4,
              $sformatf("locked fell %.1f ns after the last clk_div8 edge", fell - last));
        check(fell - last > 8 * 7.4, $sformatf("locked fell only %.1f ns after the last edge", fell - last));
        read(STATUS, status_stop);
        check(status_stop[2:0] == LOCKED && !status_stop[12] && status_stop[14],
              $sformatf("STATUS %h during the stop: LOCKED, locked 0, stopped 1", status_stop));
        #3.0;
        div8_running = 1'b1;

        relock = 0;
        while (state == LOCKED && relock < 8) begin
            @(posedge clk_div8);
            #1;
            relock++;
            if (state == LOCKED) check(!locked, "locked low in LOCKED after the stop");
        end
        check(held ? state == LOCKED : state == SETUP, $sformatf("%s after the return of clk_div8",
                                                                 held ? "still LOCKED under hold" : "SETUP"));
        if (held) begin
            cycles(4);
            check(!locked, "locked low under hold after a stop");
            write(CTRL, 0);
            relock = 0;
            while (state == LOCKED && relock < 8) begin
                check(!locked, "locked low in LOCKED once the hold clears");
                cycles(1);
                relock++;
            end
            check(state == SETUP, "SETUP once the hold clears");
        end
        relock = 0;
        while (state != LOCKED && relock < 60) begin
            check(!locked, "locked low until the next lock");
            cycles(1);
            relock++;
        end
        check(state == LOCKED && locked && !no_fit, "relocked after the stop, no_fit low");
        cycles(2);
        read(STATUS, status_end);
        check(status_end[12] && !status_end[14] && status_end[23:16] == status_start[23:16] + 8'd1,
              $sformatf("STATUS %h after the relock: locked, one more loss", status_end));
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    int          taken;
    logic [31:0] value;
    logic        error;

    initial begin
        #20;
        presetn = 1'b1;
        #13;
        rst_n = 1'b1;

        // Cold start, search upwards from 8 - 3
        wait_state(LOCKED, 40, taken);
        check(tried() == "5 6 7", $sformatf("tries 5, 6, 7 (got %s)", tried()));
        check(tap == 6 && cap == 3 && sel == 8'b0000_1000, "locked on tap 6, code 3");
        check(locked && !soft && setupb && startb && !no_fit, "LOCKED outputs");
        // Two reset stages, five SETUP, three DETECT, three tries and the
        // cycle back to tap 6, then twelve RELEASE cycles through the handover
        check(taken <= 32, $sformatf("lock within 32 cycles of reset (%0d)", taken));
        cycles(2);
        read(STATUS, value);
        check(value == {8'd0, 8'd0, 2'd0, 1'b0, 1'b1, 1'b0, 3'd3, 4'd6, 1'b0, LOCKED},
              $sformatf("STATUS %h when locked", value));

        // Search downwards from 10 with no offset
        write(VERIFY_OFFSET, 0);
        detect_last = 10;
        restart_with(0);
        wait_state(LOCKED, 40, taken);
        check(tried() == "10 9 8 7 6", $sformatf("tries 10 down to 6 (got %s)", tried()));
        check(tap == 6, "down search ends on tap 6");
        write(VERIFY_OFFSET, 3);

        // Offset clamped at tap 3
        write(VERIFY_OFFSET, 15);
        fit_last = 4;
        restart_with(0);
        wait_state(LOCKED, 40, taken);
        check(tried() == "3 4 5", $sformatf("clamped start 3, 4, 5 (got %s)", tried()));
        check(tap == 4 && cap == 1, "clamped search ends on tap 4");
        write(VERIFY_OFFSET, 3);
        fit_last = 6;

        // Audit loss while locked
        restart_with(0);
        wait_state(LOCKED, 40, taken);
        detect_last = 5;
        wait_state(SETUP, 4, taken);
        check(!locked, "audit loss drops locked");
        detect_last = 8;
        wait_state(LOCKED, 40, taken);
        read(STATUS, value);
        check(value[23:16] == 8'd1, $sformatf("loss count 1 (got %0d)", value[23:16]));

        // A single rail cycle is no loss, two are
        cycles(8);
        @(negedge clk_div8);
        rail_hi = 1'b1;
        @(negedge clk_div8);
        rail_hi = 1'b0;
        cycles(4);
        check(state == LOCKED, "one cycle of rail_hi ignored");
        @(negedge clk_div8);
        rail_hi = 1'b1;
        cycles(4);
        check(state == SETUP || state == DETECT, "two cycles of rail_hi lose lock");
        rail_hi = 1'b0;

        // Rails are blanked for 8 cycles after RELEASE
        wait_state(RELEASE, 40, taken);
        d_audit = 1'b1;
        rail_lo = 1'b1;
        cycles(7);
        check(state == RELEASE, "rail_lo blanked after RELEASE");
        cycles(4);
        check(state == SETUP, "rail_lo after blanking loses lock");
        check(!no_fit, "first rail_lo loss leaves no_fit low");

        // Same tap rails low again before lock: no_fit, still retrying
        wait_state(RELEASE, 40, taken);
        cycles(12);
        check(no_fit, "second rail_lo loss on tap 6 before lock raises no_fit");
        rail_lo = 1'b0;
        wait_state(DETECT, 20, taken);
        d_audit = 1'b0;
        wait_state(LOCKED, 40, taken);
        check(!no_fit, "lock clears no_fit");

        // Two stops at one frequency, each relocked, raise nothing
        for (int stop = 0; stop < 2; stop++) begin
            cycles(10);
            rail_lo = 1'b1;
            wait_state(SETUP, 6, taken);
            rail_lo = 1'b0;
            wait_state(LOCKED, 40, taken);
        end
        check(!no_fit, "rail_lo losses with a lock between leave no_fit low");

        // A second stop during relock, before the fourth good audit
        cycles(10);
        rail_lo = 1'b1;
        wait_state(SETUP, 6, taken);
        rail_lo = 1'b0;
        d_audit = 1'b1;
        wait_state(RELEASE, 40, taken);
        cycles(9);
        rail_lo = 1'b1;
        wait_state(SETUP, 6, taken);
        rail_lo = 1'b0;
        d_audit = 1'b0;
        check(no_fit, "two rail_lo losses on one tap with no lock between raise no_fit");
        wait_state(LOCKED, 40, taken);
        check(!no_fit, "and the next lock clears it");

        // No tap captured up to 3
        detect_last = 2;
        restart_with(0);
        wait_state(DETECT, 10, taken);
        wait_state(SETUP, 4, taken);
        check(no_fit, "DETECT below tap 3 raises no_fit");
        wait_state(DETECT, 6, taken);
        check(1'b1, "sequencer retries after DETECT below tap 3");
        detect_last = 8;
        wait_state(LOCKED, 40, taken);
        check(!no_fit, "lock clears no_fit after DETECT failure");

        // Tap 3 rejected
        fit_last = 2;
        restart_with(0);
        wait_state(VERIFY, 10, taken);
        wait_state(SETUP, 10, taken);
        check(tried() == "5 4 3", $sformatf("tries 5, 4, 3 (got %s)", tried()));
        check(no_fit, "tap 3 rejected raises no_fit");
        fit_last = 6;
        wait_state(LOCKED, 40, taken);

        // Tap and code overrides
        write(TAP, 4);
        write(CODE, 7);
        restart_with(32'h03);
        wait_state(LOCKED, 40, taken);
        check(tried() == "4", $sformatf("tap_override tries only 4 (got %s)", tried()));
        check(tap == 4 && cap == 7, "tap_override and code_override give tap 4, code 7");
        write(TAP, 8);
        restart_with(32'h01);
        wait_state(VERIFY, 20, taken);
        wait_state(SETUP, 20, taken);
        check(no_fit && tried() == "8", "tap_override rejected raises no_fit");
        write(CTRL, 0);
        wait_state(LOCKED, 60, taken);

        // RELEASE entry from presets
        write(TAP, 9);
        write(CODE, 5);
        detect_last = 10;
        restart_with(32'h20);
        wait_state(RELEASE, 10, taken);
        check(tap == 9 && cap == 5 && tried() == "", "release_entry enters RELEASE on tap 9, code 5");
        wait_state(LOCKED, 12, taken);

        // LOCKED entry from presets, also with release_entry set
        write(TAP, 8);
        write(CODE, 6);
        restart_with(32'h40);
        check(state == SETUP, "locked_entry starts from SETUP");
        wait_state(LOCKED, 6, taken);
        check(tap == 8 && cap == 6 && tried() == "" && locked && !soft && setupb && startb && !no_fit,
              "locked_entry enters LOCKED on tap 8, code 6 with soft low");
        restart_with(32'h60);
        wait_state(LOCKED, 6, taken);
        check(tap == 8 && cap == 6 && tried() == "", "locked_entry wins over release_entry");
        write(TAP, 9);
        write(CODE, 5);
        write(CTRL, 0);
        detect_last = 8;

        // Soft override
        write(CTRL, 32'h0c);
        cycles(6);
        check(soft, "soft_override drives soft high");
        write(CTRL, 32'h04);
        cycles(6);
        check(!soft, "soft_override drives soft low");
        write(CTRL, 0);

        // Hold freezes the sequencer
        restart_with(0);
        wait_state(LOCKED, 40, taken);
        write(CTRL, 32'h10);
        cycles(4);
        rail_lo = 1'b1;
        write(CTRL, 32'h110);
        cycles(10);
        check(state == LOCKED && !arm, "hold keeps LOCKED with rail_lo high and no audit");
        write(CTRL, 0);
        cycles(6);
        check(state != LOCKED, "rail_lo loses lock once hold is released");
        rail_lo = 1'b0;
        wait_state(LOCKED, 40, taken);

        // Handover: soft falls on the second good audit, lock four audits later
        restart_with(0);
        wait_state(RELEASE, 40, taken);
        handover(1'b0);

        // A bad audit at full current restarts the count with soft held low
        restart_with(0);
        wait_state(RELEASE, 40, taken);
        handover(1'b1);

        // Reference stops while locked, clk_div8 held high and then low
        for (int level = 1; level >= 0; level--) stop_clock(level[0], 1'b0);

        // A stop under hold keeps locked low until the relock after the hold
        write(CTRL, 32'h10);
        cycles(4);
        stop_clock(1'b0, 1'b1);

        // A stop shorter than the detector's count is no stop
        cycles(3);
        @(posedge clk_div8);
        div8_running = 1'b0;
        #(5 * 7.4);
        div8_running = 1'b1;
        cycles(8);
        check(state == LOCKED && locked && !no_fit, "a 45 ns pause of clk_div8 keeps the lock");

        // Register port
        apb(1'b0, 5'h14, '0, value, error);
        check(error, "unmapped address answers with pslverr");
        apb(1'b0, 5'h02, '0, value, error);
        check(error, "unaligned address answers with pslverr");
        write(CTRL, 32'h13f);
        read(CTRL, value);
        check(value == 32'h3f, $sformatf("CTRL reads %h, restart reads 0", value));
        write(CTRL, 0);
        read(TAP, value);
        check(value == 9, "TAP reads back");
        check(pready, "pready high");

        $display("smoke test: %0d checks, %0d misses", checks, failures);
        if (failures == 0) $display("smoke test: pass");
        $finish;
    end

    initial begin
        #2_000_000;
        $fatal(1, "smoke test: time-out");
    end

endmodule

`end_keywords
