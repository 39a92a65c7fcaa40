# Line: delay of the first edges after a step of vctrl

## 1. Bench

benches/line_vctrl_step.sp drives the line from in_buffer through 100 ohm at 500 MHz, with a
tap_convert on every tap and the macro's wire estimates. vctrl sits on the loop capacitor at the
corner's code and on the charge pump, and a 10 Mohm path from a trimmed source presets it near the
corner's lock. The pump's four inputs are PWL sources through 100 ohm. Four runs share the deck:

1. pump idle, vctrl at the preset (static);
2. pump step: DN from 100 ps before the step edge reaches the line, UP from that moment, both
   reset 250 ps later;
3. phase step: the same pulse pair, with every edge from the step on leaving the pin 100 ps late,
   as in the loop bench's 100 ps step;
4. pump idle, vctrl preset to the level that run 2 settled at (static).

Edge 1 is the edge launched with the step. Its delay runs from the ref_in pin to the tap's
differential crossing (or the converter's output). Its static delay is interpolated between runs 1
and 4 at the mean vctrl over its own flight, so the pump's transient on vctrl counts as vctrl that
the edge saw. The excess is the dynamic change less that static change. vbp_lag_ps is the area
between the normalised responses of vctrl and vbp, each taken against run 1 over whole periods,
which equals the time constant of a first-order lag.

## 2. Results

The decks were rendered by `signoff sim` at each corner and run with the charge pump netlist of
commit 3ad02a9. The figures are listed in the table below.

| Figure | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| Tap, capacitor code | 7, 4 | 4, 1 | 10, 7 |
| vctrl before the step (mV) | 1326.3 | 1260.7 | 1264.7 |
| vctrl step, settled (mV) | -9.82 | -7.72 | -12.15 |
| vctrl dip during the pulse (mV) | -20.8 | -17.0 | -21.8 |
| vbp_lag_ps | 935 | 1290 | 676 |
| Static gain, tap k / converter (ps/mV) | 2.09 / 2.25 | 1.67 / 1.90 | 2.72 / 2.89 |
| Pump step, edge 1 excess, tap k / converter / tap 10 (ps) | -2.50 / -3.22 / -1.53 | -4.09 / -5.97 / -0.81 | -1.65 / -2.02 / -1.65 |
| Pump step, dynamic_gain_ratio, tap k / converter | 0.881 / 0.857 | 0.707 / 0.625 | 0.950 / 0.942 |
| Pump step, largest excess of edges 2 to 6 (ps) | 0.21 | 0.26 | 0.21 |
| Phase step, edge 1 excess, tap k / converter / tap 10 (ps) | +9.46 / +8.69 / +14.1 | +26.5 / +24.6 / +96.7 | +0.56 / -0.41 / +0.56 |
| Phase step, dynamic gain ratio, tap k / converter | 1.446 / 1.382 | 2.889 / 2.538 | 1.017 / 0.988 |
| Phase step, largest excess of edges 2 to 6, tap k (ps) | 0.69 | 2.07 | 0.31 |

A step of vctrl alone moves the first edge less than the static table predicts, at every corner.
The 100 ps phase step moves it more, by 2.5 times at the slow corner's converter and 1.4 times at
tt, and not at ff. At ss the phase step gives the converter 1.90 x 2.54 = 4.8 ps/mV, which is the
first-edge gain of the transistor loop in the design review (fifth part, R23). From edge 2 on
every edge at the corner's tap lies within 2.1 ps of the static table.

## 3. Causes

The first edge gets the larger move from the gap before it. The phase step makes one low phase at
the pin 100 ps longer. Cells near their swing limit settle further in a longer gap, so the next
rising edge starts from a larger swing and crosses later. A diagnostic copy of the deck at ss with
the pump idle in the phase run (and a pump under rework in the other runs) gave edge 1 +29.9 ps at
tap 4, +29.8 ps at the converter and +94.9 ps at tap 10, and +2.1 ps on edge 2. Each cell passes
its extra delay to the gap of the next cell, so the effect grows along the line. The cells at the
ss lock run at about 300 ps against a t_slow of 314 ps at 500 MHz, while the tt and ff cells run
well below their t_slow.

The step of vctrl alone gives less because vbp lags vctrl. The loads follow vctrl at once, while
the tails hold their old current until the replica servo has moved vbp. A diagnostic copy at ss
with an ideal 10 nF capacitor on vbp (a diagnosis aid, not a product circuit) gave edges 1 to 6 an
excess of -6.7, -7.9, -8.1, -8.1, -8.2 and -8.2 ps, so with vbp frozen the delay moves by about
0.4 of the static change. In another copy at ss an ideal current pulse (80 uA for 100 ps, pump
idle) made the step. Edge 1 then had a ratio of 0.746 at tap 4 and 0.649 at the converter, against
0.707 and 0.625 with the pump, so the pump's transient (a dip of 17 to 21 mV for about 300 ps)
adds no excess. The ideal elements of these copies are diagnosis aids and are in no product deck.

## 4. Model parameters

benches/characterise/line_lag.sp measures three parameters at tap 4, code 4 and a vctrl given by
its VCTRL_MV placeholder, in two runs. The cells' delay is the static table at v_eff = f vctrl +
(1 - f) v_lag, where v_lag follows vctrl through a first-order lag of line_lag_ps and f is
line_instant_fraction. A cell's delay also grows by line_gap_gain times the growth of the gap
since the previous opposite edge at its input, and that growth passes on to the next cell. The
deck's output at the lock vctrl of each corner, with the pump of commit 3ad02a9, is given in the
table below.

| Figure | tt_027C_1v80 (1325 mV) | ss_125C_1v71 (1258 mV) | ff_n40C_1v89 (1264 mV) |
|---|---|---|---|
| line_lag_ps | 960 | 1349 | 667 |
| line_instant_fraction | 0.569 | 0.520 | 0.666 |
| line_first_edge_ratio | 0.711 | 0.683 | 0.788 |
| line_gap_gain | 0.0183 | 0.0733 | 0.0028 |
| CPU time (s) | 46.6 | 43.6 | 56.1 |

With the ss gap gain, a gap longer by 100 ps reaches tap 4 as +31.4 ps and tap 10 as +100.9 ps,
against +29.9 and +94.9 ps in the diagnostic run. The CPU times were taken with the machine loaded
by other runs.

## 5. The lag against the loop

Section 4 of the architecture requires every servo inside the loop to settle within a fifth of the
loop's time constant. At tt the lag of 935 ps lies within a fifth of 6.8 ns. At ss the lag of 1290
ps meets the rule only if the loop's time constant there is 6.45 ns or more. At ff the lag is 676
ps, above a fifth of the 2.6 ns loop there, so the rule is not met. The servo was not changed,
because the lag only reduces the first edge's move and does not cause the excess of R23. The
attempts are in the note on the replica servo's speed.
