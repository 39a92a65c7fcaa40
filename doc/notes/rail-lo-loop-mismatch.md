# Rail detector: constant-gm loop that amplified mismatch

The second cut placed the load copy itself in the constant-gm loop, against four separate
0.42/0.4 um copies over the loop resistor. It met the three corners, with the trip 28 mV
above the line's edge-death level at each, but a loop of this kind turns a threshold
difference between its two sides into about twice as much change in the copy's overdrive.
Six mismatch samples at tt (`signoff sim signoff/colvane.toml rail_detect --corner
tt_027C_1v80 --samples 6`) put the trip between 845 and 1016 mV against 901 mV nominal,
where the resistor-fed copy had ranged from 920 to 963 mV.

The loop is now a separate generator of 1/1 um units, each six times the area of a copy,
and a third mirror output feeds the single load copy through the hysteresis resistor, so
the copy's own mismatch enters the trip once, as before. The table below gives the trip in
the same six samples at tt for each design.

| Design                      | Nominal (mV) | Samples (mV)    | Spread about nominal (mV) |
|-----------------------------|--------------|-----------------|---------------------------|
| Resistor-fed copy           | 934.8        | 920.5 to 963.4  | -14.3 to +28.5            |
| Copy inside the loop        | 900.7        | 845.2 to 1016.2 | -55.5 to +115.5           |
| Generator of 2 and 8 units  | 899.0        | 877.7 to 942.2  | -21.3 to +43.2            |
| Generator of 4 and 16 units | 901.1        | 882.8 to 945.7  | -18.3 to +44.6            |

Doubling the units pulled in the samples that the generator's current had moved (878 and
881 mV became 893 and 899 mV). The largest shift left (+45 mV in the first sample) is the same
with both generators, so it likely comes from the single load copy. The samples were not
split by device, and parallel copies at a higher current would narrow it.
