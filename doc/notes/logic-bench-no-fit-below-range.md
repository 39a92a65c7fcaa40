# Logic bench: below the range at the slow set, the loop restarts by rail_hi and never raises no_fit

At 100 MHz on the bench's slow-corner-like set (tests/cases/logic/slow.txt, hand-written), each soft DOWN pulse of the first cycles lasts about 6.5 ns and lowers vctrl by about 170 mV. vctrl passes the rail_lo trip within five cycles and falls on below it, and an edge then meets a cell slower than t_slow at 100 MHz (868 ps, extended by the model from its 250 and 375 MHz points) and dies. With no fb edge UP stays on, and vctrl runs to the top rail. rail_lo is high for only two reference cycles, so the loss comes by rail_hi, which records no tap. Every retry repeats this, so no_fit never rises and the scenario no_fit_below_slow misses, which sets no_fit_flagged to 0.

The typical set at 150 MHz raises no_fit after 412 reference cycles, because its cells never reach t_slow there.

Open. The case rests on the hand-written set and on the model's extension of t_slow below 250 MHz, and must be run again on the characterised ss_125C_1v71 parameters. If it holds there, no_fit needs a rule that also covers a tap whose restarts alternate between the rails.
