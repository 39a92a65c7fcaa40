# Logic: the routed netlist in the smoke test

`make flow-gate-sim` runs the sequence smoke test (tests/logic/smoke_tb.sv) on the flow's routed netlist (6_final.v, without fill and tap cells) in Icarus Verilog 13.0, with the kit's cell models (sky130_fd_sc_hd.v and primitives.v, -DFUNCTIONAL). The netlist is read through flow/gate_netlist.sv, which sets the timescale and the 1800-2009 keywords, because soft is a keyword from 1800-2012 on and a port of the netlist. CI does not run it.

In those models only the registers carry a delay (UNIT_DELAY), and every gate has none. With -DUNIT_DELAY=#1 each register's output would change exactly 1 ns after its clock edge, where the smoke test samples the outputs, so the target uses #0.1 (100 ps).

On the netlist of the run described in the note on the stock flow (the same tree), the smoke test passed: 275 checks, no miss, as on the RTL. With one nor2_1 of a copy of an earlier netlist replaced by a nand2_1, the same test reported 4 misses in 278 checks, so it does see a wrong gate.

The reset test (tests/logic/reset_tb.sv) was also run once on the same netlist, by hand with the same command and cell models, and reported unknown_outputs = 44 against 0 on the RTL. While d, d_verify, d_audit and the rails are unknown for 24 clk_div8 cycles after the release of reset, their synchronised copies are unknown, and the gates pass that to the sequencer's registers, where the RTL's if statements take an unknown condition as false. Once the inputs are known the sequencer returns to known states, and the run ends in LOCKED on tap 6 with locked high, as on the RTL. In copies of the test that sampled only from the 60th and from the 90th clk_div8 edge on, 9 and 8 output bits were still unknown, the last 8 being prdata[23:16], the loss-of-lock count of STATUS. That count took an unknown step during the unknown phase, and a counter keeps an unknown value until the next reset in a gate-level simulation. These are unknowns that the inputs reach after the reset, not registers left without one, so the reset row stays on the RTL, and the target runs the smoke test only.
