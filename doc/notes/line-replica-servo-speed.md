# Line: replica servo slower than a fifth of the ff loop

Section 4 of the architecture requires every bias servo inside the loop to settle within a fifth
of the loop's time constant at every corner. The line_vctrl_step bench measures the lag of vbp
behind a step of vctrl of 8 to 12 mV, with the line running at 500 MHz, as 935 ps at tt_027C_1v80, 1290 ps
at ss_125C_1v71 and 676 ps at ff_n40C_1v89. The loop's time constant is about 2.6 ns at ff, so the
ff servo is about 30 % too slow for the rule. At tt (6.8 ns loop) it meets the rule.

The servo's speed is set by its tail current against the capacitance on vbp, the gates of the ten
cell tails, the dummy, the converters and the pump's reference (about 311 um2 of PMOS gate). Three
variants of circuits/replica_bias.sp were run in the replica_bias testbench's deck (vbp settling
to 2 mV after a 50 mV step, and overshoot of vbp in the same step). The results are listed in the
table below.

| Variant | vbp settling tt / ss / ff (ns) | Overshoot tt / ss / ff | rep error at vtop + 50 mV, tt / ss / ff (mV) |
|---|---|---|---|
| As drawn (Xamptail w = 3, 1.5 x the reference current) | 1.15 / 1.58 / 0.86 | 9 / 13 / 7 % | 3.0 / 7.5 / 1.1 |
| Xamptail w = 6 | 0.81 / 2.73 / 0.61 | 17 / 24 / 14 % | -1.7 / 2.6 / -3.2 |
| Xamptail w = 9 | 0.70 / 2.54 / 0.52 | 20 / 26 / 16 % | -6.5 / -1.9 / -7.4 |
| Xamptail w = 6, amplifier PMOS at l = 0.35, NMOS mirror at l = 0.3 | 0.72 / 2.30 / 0.54 | 14 / 20 / 11 % | -5.1 / 3.2 / -8.3 |

A faster servo reaches the ff target, but at ss its overshoot grows from 13 % to between 20 and
26 %, and its settling lengthens. A ringing servo near the loop's speed is what made the first loop
oscillate at ss (design review, R10), so no variant was taken. The lag also does not cause the
first-edge excess of R23 (it only reduces the first edge's move). The rule stays unmet at ff until
the servo's inner poles are made faster than its loop at ss, or the servo is held while locked.
