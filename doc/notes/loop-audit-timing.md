# Loop: lock declared after the pump had left soft mode

A tt loop run ended with every audit good but locked = 0, because the fourth
good audit came at 187.5 ns, after the bench had already dropped soft at
172 ns. The bench's audits started 64 ns after release, while the logic audits
every two clk_div8 cycles from release on.

Fix: the bench starts its audit pulses one clk_div8 cycle after release, as the
logic will. Lock is then declared at 127.5 ns after release, before soft
falls.
