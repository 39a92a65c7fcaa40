# Logic smoke test: the cold-start lock count predated the handover

`make logic-smoke` missed one check on the sources as committed: "lock within
30 cycles of reset (32)". The bound of 30 clk_div8 cycles dates from lock on
four good audits. The handover adds two audits (four cycles) to every lock,
and the first SETUP after reset waits one more cycle for the register fields,
so the smoke test's cold start (two reset stages, five SETUP, three DETECT,
tries on taps 5, 6 and 7, the cycle back to tap 6 and twelve RELEASE cycles)
takes 32 cycles by the rules of the logic description.

Fixed in the test: the bound is 32 cycles, with the count spelled out
beside it. `make rtl-check` passes, 275 checks with no miss.
