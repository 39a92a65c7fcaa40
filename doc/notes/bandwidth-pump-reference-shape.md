# Loop gain across tap 10 at ff: the pump reference shaped by a threshold offset

## Failure

At ff_n40C_1v89 tap 10 serves the whole range, and the model bench gave a
bandwidth of 5.26 % of fref at 475 MHz and 12.31 % at 255 MHz, over the
bandwidth_high limit of 10 %. The pump current is a copy of the cell tail
current, and between the 475 and 255 MHz locks (vctrl about 1210 and 960 mV)
the tail current falls 2.3 times while the line's gain dK/dvctrl rises about
4.7 times. The cell delay follows 80 ns mV / (vctrl - 724 mV) closely, so the
gain goes as 1/(vctrl - 724 mV)^2, but the short-channel tail current grows
only as about (vctrl - 724 mV)^1.4. tt and ss show the same trend with less
spread (tap 10 at 4.0 to 6.9 % and 3.7 to 4.2 %).

## Cause

A self-biased pump holds I_cp K_DL constant only where the tail current is
square-law in vctrl. The tail copy alone cannot follow the line's gain here.

## Fix

The branch that sets the pump units' current is a copy of the tail current
into an lvt NMOS diode, mirrored by a standard-threshold NMOS. The threshold
offset between the two makes the mirror's ratio grow with current (0.11 at
0.95 V to 0.38 at 1.45 V vctrl at ff, 0.25 to 0.46 at ss, read from a DC sweep
of vctrl through the line's replica bias), which is strongest at ff, where
the gain varies most, and weakest at ss, where the bandwidth is lowest. The
replica amplifier keeps a plain tail copy of its own, because a shaped tail
starved it near the rail_lo trip and left I_dn at a third of I_up.

Attempts, each characterised at the corner (benches/characterise.sh through
`signoff sim ... characterise`) and swept with `colvane-model sweep`:

| Reference branch | tt (%) | ss (%) | ff (%) |
|---|---|---|---|
| tail copy alone (the landed pump) | 3.88 to 6.86 | 3.29 to 4.21 | 5.26 to 12.31 |
| shaped branch alone, also feeding the amplifier | 3.86 to 6.59 | characterisation stopped in the rail_lo threshold search | 2.46 to 4.19, I_dn a third of I_up |
| half tail copy, half shaped branch | 4.31 to 7.82 | 3.97 to 5.64 | 4.76 to 11.11 |
| shaped branch for the units, plain copy for the amplifier | 5.40 to 7.30 | 5.14 to 7.10 | 3.78 to 6.37 |

The last row spans 1.93 times over the three corners against 3.3 times
before. Its mirror is then scaled by 0.85 to centre the range on 5 % of fref.
These rows were run on the pump before its idle-branch rework, so the final
figures are the model bench's on the reworked pump.
