# Crossing ss_n40C_1v71: one mismatch sample of rail_lo chatters under ripple

`signoff sim crossings/crossings.toml rail_detect --corner ss_n40C_1v71` (ss
devices, -40 C, 1.71 V, res and cap high, schematic) met
rail_hi_release_above_vtop at the nominal run with 68.423 mV against at least
30 mV. Its mismatch row, rail_hi_release_above_vtop_mismatch, reads not
measured, because sample 6 of the six fixed-seed samples exited with status 1.
Samples 1 to 5 ran.

In sample 6 the ripple sweep (8 mV peak to peak at 1 MHz on vctrl) found a
second rise and fall of rail_lo at 21.083 and 21.091 us, and the bench printed
"an output chatters under ripple, failed". The low comparator's figures of the
seven runs are given in the table below.

| Run | v_lo_trip (mV) | lo_hysteresis (mV) |
|---|---|---|
| Nominal | 922.8 | 10.7 |
| Sample 1 | 901.8 | 9.9 |
| Sample 2 | 921.5 | 9.5 |
| Sample 3 | 950.6 | 11.1 |
| Sample 4 | 927.2 | 11.1 |
| Sample 5 | 917.0 | 9.5 |
| Sample 6 | 975.3 | 12.9 |

Sample 6 has the highest trip and the largest hysteresis of the set and still
gives an 8 ns pulse on the ripple's slope, so the chatter is not explained by
the hysteresis figure alone. The cause was not isolated. No circuit or bench
was changed.
