# Rail detector: rail_lo trip that did not follow the line

The low reference was one load copy fed from vdd through a resistor. Its current rose with the
supply and fell with the resistor corner, so the trip stayed near 932 mV at every corner while
the line's own limits moved by 100 mV. The characterisation (`signoff sim signoff/colvane.toml
characterise --corner CORNER`) showed two failures. At ff_n40C_1v89 the trip sat 70 mV above
the line's V_lo and t_max came out at 306 ps against at least 400 ps. At ss_125C_1v71 the trip
(934.5 mV) lay at the vctrl where the line stops carrying edges at 250 MHz (934.8 mV), so a
dying line could pass under rail_lo unseen.

The copy is now fed from a constant-gm generator, four and sixteen 1/1 um units over a
7.3 um high_po resistor (Xrs) with a 1:1 PMOS mirror. The copy carries 9.3 uA at each
corner, independent of vdd, so the trip is the load's own V_lo and follows the loads'
threshold and mobility. A weak inverter on lo_ref pulls the mirror on at power-up, and a
1 us supply ramp brings lo_ref to its operating point at each corner.

The table below compares both references in the characterisation. v_slow is the vctrl of
t_slow at 250 MHz, below which the line loses its edges.

| Corner       | Reference | Trip (mV) | Release (mV) | t_max (ps) | v_slow (mV) | Trip above v_slow (mV) |
|--------------|-----------|-----------|--------------|------------|-------------|------------------------|
| tt_027C_1v80 | resistor  | 934.8     | 948.1        | 435.5      | 872.8       | 62.0                   |
| tt_027C_1v80 | gm loop   | 901.2     | 917.1        | 497.3      | 872.2       | 29.0                   |
| ss_125C_1v71 | resistor  | 934.5     | 945.9        | 602.6      | 934.8       | -0.3                   |
| ss_125C_1v71 | gm loop   | 950.0     | 969.4        | 571.5      | 934.7       | 15.3                   |
| ff_n40C_1v89 | resistor  | 930.5     | 946.2        | 306.0      | 840.2       | 90.3                   |
| ff_n40C_1v89 | gm loop   | 863.7     | 876.8        | 417.6      | 834.0       | 29.7                   |

The window for the trip at ff is narrow. t_max reaches 400 ps only for a trip below about
872 mV, and the line dies at 834 mV, so a shift of the trip by more than about 9 mV upwards
or 29 mV downwards leaves one of the two unmet there. Six mismatch samples at each corner
(`signoff sim signoff/colvane.toml rail_detect --corner CORNER --samples 6`) spread the trip
by -19 to +45 mV about nominal (see the note on the constant-gm loop that amplified
mismatch). One sample at ff trips at 906.9 mV, where t_max falls short of 400 ps, and one at
ss trips at 931.0 mV, below that corner's v_slow. These two stay open.
