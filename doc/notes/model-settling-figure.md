# Model: the settling figure did not follow the loop's speed

The model is compared with the transistor loop on the settling of a 100 ps phase step of the
reference (Colvane architecture, section 5). The figure was first S = sum over the 30 reference
edges after the step of |e_n - e_inf| divided by the step, where e_n is the latency error of
edge n and e_inf is the mean error of the 8 edges before the step.

A DLL passes a reference step straight through its line, so e_n - e_inf is the loop's answer to
a single 100 ps phase error, not a step response. A first-order loop answers with
beta x 100 x (1 - beta)^(n - 1), whose sum over the edges is the step itself, so S was 1 for any
loop gain. `colvane-model step` on the linear test set (tap 6, 500 MHz) gave S = 1.000 at codes
0, 3 and 7 (beta 0.600, 0.375 and 0.250).

## Fix

S is now taken on the residual r_n = step - sum over m = 1..n of (e_m - e_inf), the part of the
step that has not yet reached the spine after n edges. For a first-order loop r_n = step
(1 - beta)^n and S = (1 - beta)(1 - (1 - beta)^30) / beta, close to the time constant in cycles.
The same command now gives the figures below.

| Code | beta | S (cycles) | (1 - beta) / beta |
|------|------|------------|-------------------|
| 0 | 0.600 | 0.667 | 0.667 |
| 3 | 0.375 | 1.667 | 1.667 |
| 7 | 0.250 | 2.999 | 3.000 |

`agree` prints e_n - e_inf and r_n of both loops for each of the 30 edges. An error d in e_inf
adds n d to r_n, so about 465 d / step to S. A bias of 0.2 ps in e_inf therefore moves S by
0.93 cycles on a 100 ps step, and e_inf stays the mean of one whole clk_div8 cycle (8 edges).

## Second fix: the residual of what the edges pass

On the characterised corner parameters the model's errors summed to 88.7 to 98.7 ps over the
30 edges, not 100 ps, because the first correction is smaller than the later ones in
proportion (the pump's extra charge and the line's instant share shape it). With the step as
reference the residual then kept 1 to 11 ps after the response had settled, and that remainder,
counted in every one of the 30 cycles, outweighed the settling itself: at tt the figure came to
about 4.6 cycles where the response had settled within 5.

S is now taken on the charge that the 30 edges pass, P = sum of (e_n - e_inf), with
r_n = P - sum over m = 1..n of (e_m - e_inf) and S = sum of |r_n| / |P|. For a first-order
loop S = (r (1 - r^30) / (1 - r) - 30 r^30) / (1 - r^30), r = 1 - beta, still within 0.05 of
(1 - beta) / beta for beta from 0.2 up. `agree` prints P of both loops (passed_transistor_ps,
passed_model_ps) beside S, so a difference in the size of the response stays visible. An error
d in e_inf moves r_n by (30 - n) d and P by 30 d. A response that passes less than a quarter of
the step is not read.

## Figures at the corners, before the second fix

`colvane-model step` at 500 MHz on the parameters of the characterise bench (commit cb2c233
with the line's instant share and gap gain added, the gap gain at one value for every delay)
gave the figures below, with S on the step as reference. Pump currents that
came out below zero at the table's first point (-0.02 uA at ss, -0.01 uA at ff) were set to
zero, because the model rejects them.

| Corner | Tap, code | e_n - e_inf, n = 1 to 6 (ps) | S (cycles) |
|--------|-----------|------------------------------|------------|
| tt_027C_1v80 | 7, 4 | 46.5, 14.3, 10.7, 7.0, 4.6, 3.0 | 3.840 |
| ss_125C_1v71 | 4, 1 | 52.2, 13.4, 10.6, 6.7, 4.3, 2.6 | 2.942 |
| ff_n40C_1v89 | 10, 7 | 32.3, 23.0, 15.3, 9.9, 6.4, 4.2 | 2.274 |

The transistor loop's residual after six edges, from the errors of the design review (R23,
measured before the pump rework), is 11.1 ps at ss, 11.5 ps at tt and 11.9 ps at ff, against the
model's 10.1 ps at ss, 13.9 ps at tt and 8.9 ps at ff.
