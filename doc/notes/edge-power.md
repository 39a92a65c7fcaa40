# Edge detector: first cut drew 0.46 mW

The first cut drew 0.46 mW at 500 MHz while armed, most of the 0.5 mW shared by the edge detector, mux, start gate, PFD and pump. The fb receiver and guard chain ran on every cycle, long-channel guard stages drew short-circuit current on slow edges, and the twelve outputs charging their 30 fF routes were averaged over only four periods.

The fb receiver is now a NAND gated by the buffered arm, so the fb path is idle between measurements. A spurious edge when arm rises only clocks zeros into the spine latches, because the tap latches are still clear. The guard is a single RC stage, the samplers and their clock buffer are gone, and the energy of the output edges is reported per window, apart from the steady power.
