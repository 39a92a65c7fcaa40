# Crossing ss_n40C_1v71: the loop bench stops in its pump characterisation

`signoff sim crossings/crossings.toml loop --corner ss_n40C_1v71` (ss devices,
-40 C, 1.71 V, res and cap high) ended after 6 minutes with exit status 1 and
gave signoff no figure, so every loop row reads not measured. The
characterisation that fits the settling run stopped on its pump deck with
"pump current i_dn_ua_1 = -0.935508 uA is below zero". DETECT had already
captured taps 1 to 8 on transistors (d1..d10 = 1111111100), and the VERIFY
decks of taps 5 to 8 were stopped with the bench.

The pump deck reads I_dn as the difference of two window averages of the
current into vctrl, one with UP and DN both on and one with UP alone. The
readings at the low end of the grid are given in the table below. The rail_lo
trip at this corner is 923.0 mV, so the grid starts at 623 mV.

| vctrl (mV) | UP alone, sourced (uA) | UP and DN, sourced (uA) | I_dn read (uA) |
|---|---|---|---|
| 623.0 | 0.038 | 0.152 | -0.114 |
| 723.0 | 0.309 | 1.245 | -0.936 |
| 823.0 | 2.083 | 1.152 | 0.932 |
| 923.0 | 5.743 | 0.538 | 5.205 |
| 1023.0 | 15.060 | 1.192 | 13.867 |

With both switches on the pump sources about 1 uA more than the UP-only
difference would give, at every point up to 1023 mV. At 723 mV and -40 C the DN
current is below that 1 uA, so the difference comes out at -0.94 uA, beyond the
-0.5 uA that the characterisation takes as zero. The bench's own comment puts
such readings down to junction leakage at 125 C, which cannot apply at -40 C.
Where the extra 1 uA comes from (the window's settling after the switches move,
or the UP current changing while DN is on) was not isolated, because no further
deck was run.

No circuit or bench was changed. The crossing's loop rows stay unmeasured until
the pump reads a non-negative I_dn here or the characterisation's handling of
the lowest grid points changes.
