# Model: the settling figure does not follow the loop's speed

The model is compared with the transistor loop on the settling of a 100 ps phase step of the
reference (Colvane architecture, section 5). The figure is S, the sum over the 30 reference
edges after the step of |e_n - e_inf| divided by the step, where e_n is the latency error of
edge n and e_inf is the mean error of the 8 edges before the step. `colvane-model agree` prints
both error sequences cycle by cycle, S of each loop and settling_error_pct from the two.

A DLL passes a reference step straight through its line, so the latency error after the step is
the loop's answer to a single 100 ps phase error, not a step response. A first-order loop answers
with beta x 100 x (1 - beta)^(n - 1), whose sum over the edges is the step itself, so S is close
to 1 for any loop gain. S stays at 1 only while the response keeps one sign, so it follows the
size and sign of the response and not its speed.

`colvane-model step` on the linear test set (tap 6, 500 MHz) gave the figures below.

| Code | beta | S (cycles) | Centroid (cycles) |
|------|------|------------|-------------------|
| 0 | 0.600 | 1.000 | 1.667 |
| 3 | 0.375 | 1.000 | 2.667 |
| 7 | 0.250 | 1.000 | 3.995 |

The same command on the corner parameters of the model bench (no line lag or pump memory, taps
4, 7 and 10 at 500 MHz) gave S of 0.992 at ss_125C_1v71, 0.994 at tt_027C_1v80 and 1.004 at
ff_n40C_1v89. The transistor errors listed in the design review (R23) sum to 0.991, at least 0.885
and at least 0.881 of the step, so settling_error_pct would stay near or below 12 % at every
corner, although at ss the transistor loop's first edge (41.6 ps) is twice the model's (21.6 ps).

The centroid, sum n |e_n - e_inf| / sum |e_n - e_inf| over the same edges, is 1 / beta for a
first-order loop and does follow the loop's speed. `agree` prints it for both loops
(centroid_transistor_cycles, centroid_model_cycles) beside S. For the sequences of R23 it is
2.95, 2.33 and 2.11 cycles at ss, tt and ff (listed edges only) against the model's 4.51, 4.08
and 2.76. settling_error_pct is still computed from S, as the architecture defines it. A change
of the figure to the centroid, or to S of the cumulative error, was not made here.
