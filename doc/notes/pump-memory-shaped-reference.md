# Pump memory at tt after the shaped reference

## Failure

With the units' current taken through the lvt-diode mirror (the loop-gain
fix of the pump reference), the pump_memory bench gave 4.79 / 1.31 / 1.67 %
at tt, ss and ff against 1.87 / 2.01 / 1.35 % on the plain tail copy. The
row holds at 5 %, but the tt margin is thin. At tt the idle charge is 4.4 to
4.8 % of the pulse's own at full current, in the pulse's direction, for
every width from 20 to 200 ps, while bare pulses without the reset overlap
leave none and the quarter-current figures stay below 1 %. The charge so
comes from the overlaps of the following cycles: the shaped mirror raises
the units' current's sensitivity to vbp, so the step of vbp that follows a
pulse moves the source units and their DN copy further apart while the copy
loop settles.

## Attempts

The vbn follower's bias (Xnl) was swept at tt with `signoff sim
signoff/colvane.toml pump_memory` on copies of the tree.

| Xnl | memory_pct, tt | memory_pct, ss |
|---|---|---|
| w=0.42 l=0.7 | 6.19 | not run |
| w=0.5 l=0.5 (kept) | 4.79 | 1.31 |
| w=1 l=0.5 | 4.35 | not run |
| w=1.5 l=0.5 | 4.62 | 1.13 |
| w=2 l=0.5 | 4.65 | 1.29 |

The best bias gains 0.44 points at tt, so the follower's bias is not what
sets the figure, and the quarter-unit bias was kept. A copy loop that
follows vbp2 as fast as the units do is the remaining lever.
