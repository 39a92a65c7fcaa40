# Model: the line's instant share and gap gain

## 1. Terms

The model takes each cell's delay from the static table at v_eff = f vctrl + (1 - f) v_lag,
where v_lag follows vctrl through the first-order lag of line_lag_ps and f is
line_instant_fraction. A cell's delay also grows by g (line_gap_gain) times the growth of the
gap at its input, the gap being the time since the previous rising edge at that input less the
period that it spans. The growth carries on to the next cell, so a gap longer by x at cell 1
reaches tap k longer by x (1 + g)^k. Both come from the line_lag deck of the characterise bench
(Line: delay of the first edges after a step of vctrl, section 4). With f = 1 and g = 0 the line
follows vctrl at once, and with f = 0 and g = 0 it follows v_lag alone, as before.

The receiver and line_input take no gap gain. The deck measures g between taps 2 and 6 and so
leaves them out, and their edges come from the full-swing pin. The growth is held at half a
period, because the law is linear and was measured on a 100 ps step. After a stopped reference
every cell then adds g x T / 2.

## 2. Effect on the corner figures

`colvane-model step` (500 MHz, 100 ps) and `colvane-model sweep` on the characterise bench's
parameters gave the figures below. Pump currents that came out below zero at the table's first
point (-0.02 uA at ss, -0.01 uA at ff) were set to zero, because the model rejects them.

| Corner | f, g | e_n - e_inf, n = 1 to 6 (ps) | S | bandwidth_min_pct | bandwidth_max_pct |
|--------|------|------------------------------|---|-------------------|-------------------|
| tt (tap 7, code 4) | 0, 0 | 14.2, 24.3, 19.9, 13.4, 8.2, 4.7 | 5.010 | | |
| tt | 0.563, 0 | 22.3, 21.9, 15.9, 10.6, 6.9, 4.4 | 5.076 | 4.841 | 6.248 |
| tt | 0.563, 0.0292 | 46.5, 14.3, 10.7, 7.0, 4.6, 3.0 | 3.840 | 5.489 | 7.225 |
| ss (tap 4, code 1) | 0, 0 | 10.6, 24.4, 23.4, 17.1, 10.4, 5.5 | 3.944 | | |
| ss | 0.543, 0 | 21.5, 23.2, 17.8, 11.9, 7.4, 4.5 | 4.124 | 5.086 | 6.893 |
| ss | 0.543, 0.0651 | 52.2, 13.4, 10.6, 6.7, 4.3, 2.6 | 2.942 | 5.388 | 21.084 |
| ff (tap 10, code 7) | 0, 0 | 21.3, 27.4, 20.0, 12.6, 7.4, 4.3 | 2.368 | | |
| ff | 0.629, 0 | 28.2, 24.2, 16.4, 10.7, 6.9, 4.4 | 2.378 | 3.292 | 5.463 |
| ff | 0.629, 0.0036 | 32.3, 23.0, 15.3, 9.9, 6.4, 4.2 | 2.274 | 3.337 | 5.544 |

The transistor loop's first edges (design review, R23, before the pump rework) were 32.7 ps at
tt, 41.6 ps at ss and 33.7 ps at ff.

## 3. Open points

With g the ss sweep gives bandwidth_max_pct = 21.084 at taps 8 to 10 (280 to 330 MHz), above
the specification's 10 %. The deck measures g once, at vctrl midway between vtop and the 500 MHz
swing limit (1293.7 mV at ss, 1231.9 mV at tt), and the model applies it at every tap and
frequency. At tap 9 and 290 MHz (code 7) a 20 ps step then gives errors of 22.5, -5.0 and 1.4 ps,
and the fit, which starts at the peak, reads the first edge's growth as loop gain. Below 500 MHz
the cells run far from their swing limit, so g there is likely much smaller. A g that follows the
cell's distance from t_slow, taken from the deck at more than one vctrl and frequency, was not
added, because the deck gives one figure.

The law takes the gap since the previous rising edge, so the edge after the step meets a
shorter gap and comes early by about g^2 x k (k - 1) / 2 (-2.8 ps at ss, tap 4, against +28.7 ps
on the stepped edge). The phase step of the line bench gave edges 2 to 6 at most +2.1 ps at ss.
Taking the gap since the previous falling edge, as the deck's comments state, would give that
edge a small positive term, but the model carries no falling edges through the line.

The single f and the single line_lag_ps are also taken at that one vctrl, and at tt the model's
first edge (46.5 ps) now exceeds the transistor loop's 32.7 ps. At the tt lock vctrl (1325 mV)
the line bench gave g = 0.0183 against 0.0292 at the deck's vctrl.

## 4. Fix

The gap gain now follows the cell's settling in the low half period. A cell's output settles
with a time constant near its own delay d, so the unsettled part of its swing, and with it the
gain, goes as exp(-T / 2d). The model takes g_eff = g exp(1000 / d_g - T / (2 d)), with d_g the
500 MHz delay at the deck's vctrl (line_gap_vctrl_mv, in the parameter file) and times in ps.
At tt this gives 0.0167 at the 1325 mV lock from the deck's 0.0292 at 1231.9 mV, against the
0.0183 that the line bench measured there, and at ss it falls to about 0.003 at taps 8 to 10
below 330 MHz. The bandwidth fit is unchanged. The model bench of the tree with this law gave
bandwidth_max_pct 6.293 at tt, 7.106 at ss and 5.523 at ff (`signoff sim signoff/colvane.toml
model` at each corner, swept again after the change).
