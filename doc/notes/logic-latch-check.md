# Logic: latch check on the netlist text

The first rtl-synth target looked for latch cells in the netlist that `write_verilog` writes. A latch planted in a copy of colvane_regs.sv passed it, because `write_verilog` prints Yosys' internal latch cells as always blocks, not as `$_DLATCH_` instances, although the statistics in the log listed one `$_DLATCH_P_`.

The target now runs `select -assert-none` on the latch and set-reset cell types inside Yosys after synthesis, so any latch stops the run. The planted latch then failed the target, and the sources in rtl/ pass it.
