// ============================================================================
// colvane_sequencer.sv   Start sequence, tap search and lock detection
// ============================================================================

`timescale 1ns/1ps

// soft is a keyword from IEEE 1800-2012 on, and a fixed port name here
`begin_keywords "1800-2009"

module colvane_sequencer (
    input  logic        clk,
    input  logic        rst_n,

    input  logic [10:1] d_sync,
    input  logic        d_verify_sync,
    input  logic        d_audit_sync,
    input  logic        rail_hi_sync,
    input  logic        rail_lo_sync,
    input  logic        stop_request,

    input  logic        tap_override,
    input  logic        code_override,
    input  logic        soft_override,
    input  logic        soft_value,
    input  logic        hold,
    input  logic        release_entry,
    input  logic        locked_entry,
    input  logic        restart,
    input  logic [3:0]  preset_tap,
    input  logic [2:0]  preset_code,
    input  logic [3:0]  verify_offset,
    input  logic        fields_ready,

    output logic        setupb,
    output logic        startb,
    output logic        soft,
    output logic        arm,
    output logic [10:3] sel,
    output logic [2:0]  cap,
    output logic        locked,
    output logic        stop_taken,
    output logic        no_fit,
    output logic [2:0]  state,
    output logic [3:0]  tap,
    output logic [7:0]  loss_count
);

    // ------------------------------------------------------------------------
    // Encodings
    // ------------------------------------------------------------------------

    localparam logic [2:0] SETUP   = 3'd0;
    localparam logic [2:0] DETECT  = 3'd1;
    localparam logic [2:0] VERIFY  = 3'd2;
    localparam logic [2:0] RELEASE = 3'd3;
    localparam logic [2:0] LOCKED  = 3'd4;

    localparam logic [3:0] TAP_MIN         = 4'd3;
    localparam logic [3:0] TAP_MAX         = 4'd10;
    localparam logic [3:0] TAP_RESET       = 4'd7;
    localparam logic [2:0] CODE_RESET      = 3'd4;
    localparam logic [3:0] BLANK_COUNT     = 4'd8;
    localparam logic [2:0] HANDOVER_AUDITS = 3'd2;
    localparam logic [2:0] LOCK_AUDITS     = 3'd4;

    function automatic logic [3:0] clamp_tap(input logic [3:0] value);
        if (value < TAP_MIN)      clamp_tap = TAP_MIN;
        else if (value > TAP_MAX) clamp_tap = TAP_MAX;
        else                      clamp_tap = value;
    endfunction

    function automatic logic [10:3] one_hot(input logic [3:0] value);
        one_hot = '0;
        for (int i = 3; i <= 10; i++)
            if (value == 4'(i)) one_hot[i] = 1'b1;
    endfunction

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------

    logic [2:0] state_q,  state_n;
    logic [1:0] step_q,   step_n;
    logic       up_q,     up_n;
    logic       down_q,   down_n;
    logic [3:0] tap_q,    tap_n;
    logic [2:0] cap_q,    cap_n;
    logic       arm_n;
    logic       no_fit_q, no_fit_n;
    logic [2:0] good_q,   good_n;
    logic       full_q,   full_n;
    logic [3:0] blank_q,  blank_n;
    logic       hi_run_q, hi_run_n;
    logic       lo_run_q, lo_run_n;
    logic       record_q, record_n;
    logic [3:0] record_tap_q, record_tap_n;
    logic [7:0] loss_q,   loss_n;
    logic       skip_q,   skip_n;
    logic       taken_q,  taken_n;

    // ------------------------------------------------------------------------
    // Decoding
    // ------------------------------------------------------------------------

    logic [3:0] detected;
    logic       run;

    always_comb begin
        detected = '0;
        run      = 1'b1;
        for (int i = 1; i <= 10; i++) begin
            if (run && d_sync[i]) detected = 4'(i);
            else                  run      = 1'b0;
        end
    end

    logic presets_held;

    assign presets_held = tap_q == clamp_tap(preset_tap) && cap_q == preset_code;

    logic [3:0] first_try;

    always_comb begin
        if (tap_override)
            first_try = clamp_tap(preset_tap);
        else if ({1'b0, detected} < {1'b0, verify_offset} + 5'd3)
            first_try = TAP_MIN;
        else
            first_try = detected - verify_offset;
    end

    // Rails count only once the blanking after RELEASE has run out
    logic audit_phase;
    logic unblanked;
    logic hi_held;
    logic lo_held;
    logic audit_lost;
    logic stop_event;

    always_comb begin
        audit_phase = (state_q == RELEASE || state_q == LOCKED);
        unblanked   = audit_phase && blank_q == '0;
        hi_held     = 1'b0;
        lo_held     = 1'b0;
        audit_lost  = 1'b0;
        if (unblanked && rail_hi_sync && hi_run_q) hi_held = 1'b1;
        if (unblanked && rail_lo_sync && lo_run_q) lo_held = 1'b1;
        if (audit_phase && step_q == 2'd1 && !skip_q && !d_sync[tap_q]) audit_lost = 1'b1;
        stop_event  = stop_request != taken_q;
    end

    // ------------------------------------------------------------------------
    // Next state
    // ------------------------------------------------------------------------

    always_comb begin
        state_n      = state_q;
        step_n       = step_q;
        up_n         = up_q;
        down_n       = down_q;
        tap_n        = tap_q;
        cap_n        = cap_q;
        arm_n        = 1'b0;
        no_fit_n     = no_fit_q;
        good_n       = good_q;
        full_n       = full_q;
        blank_n      = blank_q;
        hi_run_n     = hi_run_q;
        lo_run_n     = lo_run_q;
        record_n     = record_q;
        record_tap_n = record_tap_q;
        loss_n       = loss_q;
        skip_n       = skip_q;
        taken_n      = taken_q;

        if (hold) begin
            // Frozen in place, with no window armed. The latches clear while
            // arm is low, so the first audit after hold only re-arms.
            record_n = 1'b0;
            if (audit_phase) begin
                step_n = 2'd1;
                skip_n = 1'b1;
            end
        end else begin
            if (blank_q != '0) blank_n = blank_q - 4'd1;
            hi_run_n = 1'b0;
            lo_run_n = 1'b0;
            if (unblanked && rail_hi_sync) hi_run_n = 1'b1;
            if (unblanked && rail_lo_sync) lo_run_n = 1'b1;

            if (restart || stop_event) begin
                // A stop counts as a loss of lock, unless a restart request
                // comes with it. It records no tap, since the sequence it
                // broke off says nothing about the tap.
                if (stop_event) begin
                    taken_n = stop_request;
                    if (audit_phase && !restart && loss_q != 8'hff) loss_n = loss_q + 8'd1;
                end
                state_n  = SETUP;
                step_n   = '0;
                record_n = 1'b0;
            end else if (hi_held || lo_held || audit_lost) begin
                // Loss of lock
                if (loss_q != 8'hff) loss_n = loss_q + 8'd1;
                // A loss with rail_lo up is a low rail whichever check saw it
                // first: edges that die below the trip fail the audit as
                // soon as rail_lo is seen
                if (lo_held || rail_lo_sync) begin
                    if (record_q && record_tap_q == tap_q) no_fit_n = 1'b1;
                    record_n     = 1'b1;
                    record_tap_n = tap_q;
                end
                state_n = SETUP;
                step_n  = '0;
            end else begin
                case (state_q)
                    SETUP: begin
                        if (release_entry || locked_entry) begin
                            tap_n = clamp_tap(preset_tap);
                            cap_n = preset_code;
                        end
                        // SETUP also waits for the register fields' first
                        // crossing after reset, so presets written during
                        // reset are the ones used. A locked entry waits one
                        // more cycle if the presets came with that crossing,
                        // so the mux never switches as startb rises.
                        if (step_q == 2'd3 && fields_ready && (presets_held || !locked_entry)) begin
                            step_n = '0;
                            arm_n  = 1'b1;
                            if (locked_entry) begin
                                // Taken as a declared lock; locked_entry
                                // wins over release_entry
                                state_n  = LOCKED;
                                good_n   = '0;
                                blank_n  = BLANK_COUNT;
                                record_n = 1'b0;
                                no_fit_n = 1'b0;
                            end else if (release_entry) begin
                                state_n  = RELEASE;
                                good_n   = '0;
                                blank_n  = BLANK_COUNT;
                                record_n = 1'b0;
                            end else begin
                                state_n = DETECT;
                            end
                        end else if (step_q != 2'd3) begin
                            step_n = step_q + 2'd1;
                        end
                    end

                    DETECT: begin
                        // Armed for two cycles: the latches clear as arm falls,
                        // and the decision two synchroniser stages later must
                        // still see the capture
                        if (step_q == 2'd0) arm_n = 1'b1;
                        if (step_q == 2'd2) begin
                            step_n = '0;
                            if (detected < TAP_MIN) begin
                                no_fit_n = 1'b1;
                                state_n  = SETUP;
                            end else begin
                                state_n = VERIFY;
                                step_n  = 2'd3;
                                up_n    = 1'b0;
                                down_n  = 1'b0;
                                tap_n   = first_try;
                                cap_n   = code_override ? preset_code : 3'(first_try - TAP_MIN);
                            end
                        end else begin
                            step_n = step_q + 2'd1;
                        end
                    end

                    VERIFY: begin
                        if (step_q == 2'd0) begin
                            step_n = 2'd1;
                        end else if (step_q == 2'd1) begin
                            if (d_verify_sync) begin
                                if (tap_override || down_q || tap_q == TAP_MAX) begin
                                    state_n = RELEASE;
                                    step_n  = '0;
                                    arm_n   = 1'b1;
                                    good_n  = '0;
                                    blank_n = BLANK_COUNT;
                                end else begin
                                    up_n   = 1'b1;
                                    tap_n  = tap_q + 4'd1;
                                    cap_n  = code_override ? preset_code : 3'(tap_q + 4'd1 - TAP_MIN);
                                    step_n = 2'd3;
                                end
                            end else if (up_q) begin
                                // Back to the accepted tap one cycle ahead of
                                // RELEASE, so the mux never switches as startb rises
                                tap_n  = tap_q - 4'd1;
                                cap_n  = code_override ? preset_code : 3'(tap_q - 4'd1 - TAP_MIN);
                                step_n = 2'd2;
                            end else if (tap_override || tap_q == TAP_MIN) begin
                                no_fit_n = 1'b1;
                                state_n  = SETUP;
                                step_n   = '0;
                            end else begin
                                down_n = 1'b1;
                                tap_n  = tap_q - 4'd1;
                                cap_n  = code_override ? preset_code : 3'(tap_q - 4'd1 - TAP_MIN);
                                step_n = 2'd3;
                            end
                        end else if (step_q == 2'd3) begin
                            // A try arms one cycle after its tap is set: the
                            // mux changes legs break-before-make on the taps'
                            // falling edges, up to three periods after sel
                            arm_n  = 1'b1;
                            step_n = '0;
                        end else begin
                            state_n = RELEASE;
                            step_n  = '0;
                            arm_n   = 1'b1;
                            good_n  = '0;
                            blank_n = BLANK_COUNT;
                        end
                    end

                    RELEASE, LOCKED: begin
                        // Audit every two cycles
                        if (step_q == 2'd0) begin
                            step_n = 2'd1;
                        end else begin
                            step_n = '0;
                            arm_n  = 1'b1;
                            skip_n = 1'b0;
                            if (skip_q) begin
                                // Window cleared during hold, nothing to judge
                            end else if (state_q == RELEASE) begin
                                // soft falls after two good audits, and lock
                                // takes four more at full current, counted
                                // from the audit armed as soft falls. A bad
                                // audit restarts the count and leaves soft low.
                                if (d_sync[tap_q] && !d_audit_sync) begin
                                    good_n = good_q + 3'd1;
                                    if (!full_q) begin
                                        if (good_q == HANDOVER_AUDITS - 3'd1) begin
                                            full_n = 1'b1;
                                            good_n = '0;
                                        end
                                    end else if (good_q == LOCK_AUDITS - 3'd1) begin
                                        state_n  = LOCKED;
                                        no_fit_n = 1'b0;
                                        record_n = 1'b0;
                                    end
                                end else begin
                                    good_n = '0;
                                end
                            end
                        end
                    end

                    default: begin
                        state_n = SETUP;
                        step_n  = '0;
                    end
                endcase
            end
        end

        if (state_n != RELEASE) full_n = 1'b0;
    end

    // ------------------------------------------------------------------------
    // State and outputs
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state_q      <= SETUP;
            step_q       <= '0;
            up_q         <= 1'b0;
            down_q       <= 1'b0;
            tap_q        <= TAP_RESET;
            cap_q        <= CODE_RESET;
            no_fit_q     <= 1'b0;
            good_q       <= '0;
            full_q       <= 1'b0;
            blank_q      <= '0;
            hi_run_q     <= 1'b0;
            lo_run_q     <= 1'b0;
            record_q     <= 1'b0;
            record_tap_q <= TAP_RESET;
            loss_q       <= '0;
            skip_q       <= 1'b0;
            taken_q      <= 1'b0;
            setupb       <= 1'b0;
            startb       <= 1'b0;
            soft         <= 1'b1;
            arm          <= 1'b0;
            sel          <= one_hot(TAP_RESET);
            locked       <= 1'b0;
        end else begin
            state_q      <= state_n;
            step_q       <= step_n;
            up_q         <= up_n;
            down_q       <= down_n;
            tap_q        <= tap_n;
            cap_q        <= cap_n;
            no_fit_q     <= no_fit_n;
            good_q       <= good_n;
            full_q       <= full_n;
            blank_q      <= blank_n;
            hi_run_q     <= hi_run_n;
            lo_run_q     <= lo_run_n;
            record_q     <= record_n;
            record_tap_q <= record_tap_n;
            loss_q       <= loss_n;
            skip_q       <= skip_n;
            taken_q      <= taken_n;
            setupb       <= state_n == RELEASE || state_n == LOCKED;
            startb       <= state_n == RELEASE || state_n == LOCKED;
            soft         <= soft_override ? soft_value : !(state_n == LOCKED || full_n);
            arm          <= arm_n;
            sel          <= one_hot(tap_n);
            locked       <= state_n == LOCKED;
        end
    end

    assign cap        = cap_q;
    assign no_fit     = no_fit_q;
    assign state      = state_q;
    assign tap        = tap_q;
    assign loss_count = loss_q;
    assign stop_taken = taken_q;

endmodule

`end_keywords
