# Edge detector: a gate-delay guard cannot hold t_gv over the corners

The first spine guard was a chain of long-channel inverters, compared against a sampler clock several gates long. An inverter chain in SKY130 runs 1.34 times slower at ss_125C_1v71 and 0.80 times as fast at ff_n40C_1v89 as at tt, and long channels fare worse at ff (0.72). A guard of 110 ps at tt then spreads from about 80 to 150 ps, which leaves no margin in the 80 to 150 ps window of t_gv. The clock path of the samplers added its own spread, and in one version t_gv fell to zero at ss.

The fb and ref_aux paths are now built alike: equal receivers, equal TSPC flops and equal arbiter inputs, so their gate delays cancel. Only the guard stage differs. It is a small inverter driving a sky130_fd_pr__res_xhigh_po resistor into the gate of the next inverter. The resistor's negative temperature coefficient (about -0.25% per kelvin) offsets its high process corner at 125 C and its low corner at -40 C, which narrows the spread of t_gv between ss and ff to a ratio of about 1.5.
