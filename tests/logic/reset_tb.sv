// ============================================================================
// reset_tb.sv   Unknown outputs of colvane_logic after reset
// ============================================================================

`timescale 1ns/1ps

// soft is a keyword from IEEE 1800-2012 on, and a port name of colvane_logic
`begin_keywords "1800-2009"

module reset_tb;

    // ------------------------------------------------------------------------
    // Timing
    // ------------------------------------------------------------------------

    localparam real CLK_DIV8_HALF = 8.0;      // 500 MHz reference / 8
    localparam real PCLK_HALF     = 5.0;      // 100 MHz register port
    localparam real SAMPLE_STEP   = 0.5;
    localparam int  RESET_CYCLES  = 6;
    localparam int  X_CYCLES      = 24;
    localparam int  KNOWN_CYCLES  = 80;
    localparam int  OUTPUT_BITS   = 58;

    // ------------------------------------------------------------------------
    // Device
    // ------------------------------------------------------------------------

    logic        clk_div8 = 1'b0;
    logic        pclk     = 1'b0;
    logic        rst_n;
    logic [10:1] d;
    logic        d_verify;
    logic        d_audit;
    logic        rail_hi;
    logic        rail_lo;
    logic        presetn;
    logic        psel;
    logic        penable;
    logic        pwrite;
    logic [4:0]  paddr;
    logic [31:0] pwdata;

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

    always #(CLK_DIV8_HALF) clk_div8 = !clk_div8;
    always #(PCLK_HALF)     pclk     = !pclk;

    // ------------------------------------------------------------------------
    // Sampling
    // ------------------------------------------------------------------------

    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown;
    logic                   sampling = 1'b0;
    int                     samples  = 0;
    int                     div8_edges = 0;
    int                     pclk_edges = 0;

    assign outputs = {setupb, startb, soft, arm, sel, cap, locked, no_fit, state, tap,
                      prdata, pready, pslverr};

    function automatic string bit_name(input int position);
        string names [13]  = '{"setupb", "startb", "soft", "arm", "sel", "cap", "locked", "no_fit",
                               "state", "tap", "prdata", "pready", "pslverr"};
        int    widths [13] = '{1, 1, 1, 1, 8, 3, 1, 1, 3, 4, 32, 1, 1};
        int    top = OUTPUT_BITS;
        for (int port = 0; port < 13; port++) begin
            if (position >= top - widths[port])
                return $sformatf("%s[%0d]", names[port], position - (top - widths[port]));
            top -= widths[port];
        end
        return "?";
    endfunction

    always @(posedge clk_div8) div8_edges++;
    always @(posedge pclk)     pclk_edges++;

    initial begin
        unknown = '0;
        forever begin
            #(SAMPLE_STEP);
            if (sampling) begin
                samples++;
                for (int i = 0; i < OUTPUT_BITS; i++)
                    if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Stand-in for the edge detector: tap 6 is the last that fits
    // ------------------------------------------------------------------------

    logic plant_on = 1'b0;
    logic plant_fit;

    assign plant_fit = |sel[6:3];

    always_comb begin
        if (plant_on) begin
            d        = 10'b00_1111_1111;
            d_verify = plant_fit;
            d_audit  = 1'b0;
            rail_hi  = 1'b0;
            rail_lo  = 1'b0;
        end else begin
            d        = 'x;
            d_verify = 1'bx;
            d_audit  = 1'bx;
            rail_hi  = 1'bx;
            rail_lo  = 1'bx;
        end
    end

    // ------------------------------------------------------------------------
    // Register port
    // ------------------------------------------------------------------------

    task automatic apb_write(input logic [4:0] address, input logic [31:0] data);
        @(posedge pclk);
        psel    <= 1'b1;
        penable <= 1'b0;
        pwrite  <= 1'b1;
        paddr   <= address;
        pwdata  <= data;
        @(posedge pclk);
        penable <= 1'b1;
        @(posedge pclk);
        psel    <= 1'b0;
        penable <= 1'b0;
        pwrite  <= 1'bx;
        paddr   <= 'x;
        pwdata  <= 'x;
    endtask

    task automatic apb_read(input logic [4:0] address);
        @(posedge pclk);
        psel    <= 1'b1;
        penable <= 1'b0;
        pwrite  <= 1'b0;
        paddr   <= address;
        @(posedge pclk);
        penable <= 1'b1;
        @(posedge pclk);
        psel    <= 1'b0;
        penable <= 1'b0;
        pwrite  <= 1'bx;
        paddr   <= 'x;
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    initial begin
        rst_n   = 1'bx;
        presetn = 1'bx;
        psel    = 1'bx;
        penable = 1'bx;
        pwrite  = 1'bx;
        paddr   = 'x;
        pwdata  = 'x;

        // Reset with every input unknown
        #(3.3);
        rst_n   = 1'b0;
        presetn = 1'b0;
        repeat (RESET_CYCLES) @(posedge clk_div8);

        // Release off both clocks' edges; the bus goes idle, data stays unknown
        #(3.1);
        psel    = 1'b0;
        penable = 1'b0;
        presetn = 1'b1;
        #(2.3);
        rst_n   = 1'b1;
        sampling = 1'b1;
        repeat (X_CYCLES) @(posedge clk_div8);

        // Known inputs, with register traffic
        #(2.0);
        plant_on = 1'b1;
        for (int address = 0; address < 32; address += 4)
            apb_read(5'(address));
        apb_write(5'h0c, 32'd2);
        apb_write(5'h00, 32'h0000_0100);
        apb_read(5'h03);
        apb_write(5'h14, 32'hffff_ffff);
        repeat (KNOWN_CYCLES) @(posedge clk_div8);
        for (int address = 0; address < 20; address += 4)
            apb_read(5'(address));
        sampling = 1'b0;

        if (samples == 0 || div8_edges < X_CYCLES + KNOWN_CYCLES || pclk_edges == 0)
            $fatal(1, "reset test: clocks or sampling did not run");

        $display("reset test: %0d samples every %.1f ns, %0d clk_div8 cycles with unknown data, state %0d, tap %0d, locked %b",
                 samples, SAMPLE_STEP, X_CYCLES, state, tap, locked);
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (unknown[i]) $display("reset test: unknown output %s", bit_name(i));
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule

`end_keywords
