# Wrapper check: the stand-in's clk_div8 rose at the handover instant

With the wrapper's search entry (ENTRY = 0) the preroll is done within 3 ns,
so the wrapper hands the logic to clk_div8 at its fixed 10 ns, and the
stand-in's clk_div8 (from 2 ns, toggling every 8 ns) rose at that same
instant. Whether the logic saw that rise depended on the order of events in
one time step, and the logic entered DETECT at 10 ns rather than at the next
rise. The release-entry case was not affected, since its preroll ends at
10.2 ns with the clock high.

Fixed in tests/logic/cosim_tb.sv: the stand-in's clock starts at 2.5 ns, so
no edge falls on the handover. The release-entry case now enters RELEASE at
10.5 ns instead of 26 ns, as its handover comes while the clock is low.
