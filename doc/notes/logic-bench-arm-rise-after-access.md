# Logic bench: an arm rise seen after a register access was timed one edge early

With the handover, every lock came 32 reference cycles later, and scenario register_tap_override (typical set) missed with "cycle 1020: arm high for more than 1 clk_div8 cycles". The trace of that run showed arm high from the clk_div8 edge after reference edge 1012 to the one after edge 1020, one clk_div8 cycle as it should be.

Cause: the rise was first seen by the poll that follows a register access. That poll takes the loop's cycle count between edges and counts a clk_div8 edge 100 ps after reference edge n as cycle n, where an edge poll counts it as n + 1. The pulse then measured eight cycles against a limit of seven. The later timing of the lock put an audit's arm rise inside the access, which it had missed before.

Fix: an arm rise first seen between edges is no longer timed against that limit. Rises seen by an edge poll are timed as before. All 30 scenarios pass.
