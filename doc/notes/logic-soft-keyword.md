# Logic: the port soft is a keyword

The first compile of rtl/ failed in both tools (`verilator --lint-only -Wall` and `iverilog -g2012`) with a syntax error at the declaration of the port soft, because soft is a keyword of IEEE 1800-2012 (soft constraints).

The port keeps its name. colvane_logic.sv, colvane_sequencer.sv and the testbenches that connect the port are compiled under `` `begin_keywords "1800-2009" ``, which Verilator, Icarus and read_slang in Yosys all accept. The Verilated model still exposes the port as soft. Any other file that instantiates colvane_logic needs the same directive, or connects the port by position or as `\soft `.
