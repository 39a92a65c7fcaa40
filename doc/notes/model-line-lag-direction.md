# Model: a lagged vctrl can only slow the first edge

The model now takes each cell's delay at a copy of vctrl behind a first-order lag of
line_lag_ps, standing for vbp behind vctrl. The pump adds I(vctrl) x pump_up_extra_ps or
pump_dn_extra_ps at the end of each pulse, and a share pump_memory_pct of each pulse's charge
reaches vctrl after it with time constant pump_memory_tau_ps. With all five at zero the sweep
printed the same figures as before at all three corners.

The transistor loop's first edge after the 100 ps step moved more than the static delay table
allows (4.8 ps/mV at ss against 2.2, design review R23), while the kick on vctrl matched the
pump's I/C. A lag can only hold back what the cells see, so it shrinks the first edge and moves
the model away from the transistors. `colvane-model step` at ss_125C_1v71 (tap 4, code 1,
500 MHz, model bench parameters, no pump terms) gave the figures below.

| line_lag_ps | First three errors (ps) | S (cycles) | Centroid (cycles) | bandwidth_max_pct |
|-------------|-------------------------|------------|-------------------|-------------------|
| 0 | 21.6, 16.5, 12.5 | 0.992 | 4.51 | 4.205 |
| 500 | 13.9, 19.4, 15.4 | 0.993 | 4.48 | 4.506 |
| 1500 | 6.5, 17.1, 17.9 | 0.993 | 4.50 | 5.448 |

The bandwidth column is from the sweep of the same files. Its fit starts at the response's peak,
which the lag moves to the second or third edge.

The characterise bench gave the five terms and the line_lag deck's own ratios below (deck at
vctrl midway between vtop and the 500 MHz swing limit, a net DOWN pulse of 100 ps).

| Corner | line_lag_ps | Extras up, dn (ps) | Memory (%, ps) | line_first_edge_ratio | line_instant_fraction |
|--------|-------------|--------------------|----------------|-----------------------|-----------------------|
| tt_027C_1v80 | 987.5 | -26.4, -31.5 | -0.17, 100 | 0.720 | 0.563 |
| ss_125C_1v71 | 1373.6 | -26.1, -28.5 | -1.63, 711 | 0.689 | 0.541 |
| ff_n40C_1v89 | 666.1 | -29.0, -32.0 | -0.03, 100 | 0.764 | 0.618 |

The line alone therefore gives the first edge less than the static change, as a lag does, and
the excess seen in the loop must come from elsewhere (the pump's transient on vctrl while the
edge crosses the first cells is the remaining candidate of R23). The deck also finds that more
than half of the change follows vctrl at once, which the model's lag leaves out. Taking each cell
at f vctrl + (1 - f) v_lag, with f the deck's line_instant_fraction, would close that gap. It
has since been added, with the deck's gap gain (Model: the line's instant share and gap gain).

The same parameter files, with the five terms as measured and set to zero, gave the figures
below (step at 500 MHz on taps 7, 4 and 10, sweep over the whole range). At ss the pump table's
DOWN current at 200 mV came out at -1.24 uA, which the model rejects, so the ss runs took it as
zero.

| Corner | Terms | First two errors (ps) | S | Centroid | bandwidth_min_pct | bandwidth_max_pct | static_error_max_ps |
|--------|-------|-----------------------|---|----------|-------------------|-------------------|---------------------|
| tt | zero | 27.2, 17.4 | 0.929 | 3.35 | 4.642 | 7.961 | 9.3 |
| tt | measured | 7.7, 17.2 | 0.937 | 3.43 | 5.807 | 10.330 | 13.0 |
| ss | zero | 28.1, 20.3 | 0.957 | 3.55 | 4.106 | 5.366 | 10.8 |
| ss | measured | 7.9, 20.2 | 0.964 | 3.67 | 5.020 | 6.799 | 7.5 |
| ff | zero | 34.1, 19.0 | 0.980 | 2.53 | 5.671 | 13.435 | 8.7 |
| ff | measured | 18.9, 24.9 | 0.982 | 2.50 | 6.985 | 10.778 | 10.3 |

With the measured terms bandwidth_max_pct exceeds the specification's 1/10 of the reference at tt
(10.330 %). The bandwidth fit starts at the response's peak, which the lag moves to the second
edge, so that figure now follows the lag as well as the loop gain.
