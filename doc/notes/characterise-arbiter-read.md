# Characterisation: edge detector outputs still moving at the read time

The flip-point searches read d4, d_verify and d_audit 0.85 ns after the closing ref_in
crossing. At ss_125C_1v71 the outputs of runs within a few picoseconds of a flip point were
still between 0.5 and 1.4 V at that time (d4 at 0.51 V with the latch clock 1 ps from its
flip point), so a threshold at half the supply misread them. Reading 0.6 ns earlier, every
search at ss ended without a bracket.

The edge deck now reads 1.25 ns after the closing crossing and takes an output above 80 %
of the supply as captured and one below 20 % as not. An output in between is an arbiter at
its balance point, and that run's lead is taken as the flip point to within 1 ps.
