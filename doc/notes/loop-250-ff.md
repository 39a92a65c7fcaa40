# Loop at 250 MHz at ff

## 1. Bench

Bench loop_250_ff runs the loop bench's two runs at ff_n40C_1v89 and 250 MHz,
and only there, since its rows name that corner alone. DETECT and VERIFY run
on transistors with the search started on the detected tap (verify_offset
0): a tap that VERIFY accepts leaves every shorter tap accepted, so the
logic's search ends on the largest accepted tap from any start, and at ff
DETECT gives tap 10, which one VERIFY accepts. The settling run follows the
logic from startb to a declared lock with the line, its converters and div8
behavioural. The transistor run enters the logic in LOCKED on the chosen
tap and code, with vctrl at the model's lock point there and the first
reference edge after startb 100 ps late, for 32 reference edges (168 ns),
the last 16 as the final window.

## 2. Presets and the lock point

The model bench at ff (`signoff sim signoff/colvane.toml model --corner
ff_n40C_1v89`) gives tap 10 at 250 MHz, and its cold start locks on tap 10
with code 7 at vctrl 962.8 mV. The rail_lo trip is 863.5 mV.

The lock point on the extracted line was found with the PFD held in reset
(the macro on the supply network, tap 10, code 7, vctrl set by `.ic`, a 30 ns
run each). The error of the spine against the next reference edge is given
in the table below.

| vctrl (mV) | Spine error (ps) |
|---|---|
| 946 | +400.6 |
| 970 | -1.5 |
| 975 | -65.6 |
| 978 | -118.6 |

The spine meets the reference at 970 mV, 7 mV above the model's lock, and
the line's gain there is about 14.6 ps/mV. This is the lowest lock vctrl of
the range, about 107 mV above the rail_lo trip.

## 3. Results

The earlier form of the bench (release_entry from the presets, 492 ns) had
not finished after 67 minutes of its transient, beside 7.8 CPU-minutes of
characterisation. The first 100 ns of the same deck, in section 4, show the
start and the settled error.

## 4. Static phase error

The loop settles with the spine about 100 ps ahead of the reference, against
a limit of 60 ps, while the model settles 32 ps ahead on the same tap, code
and corner. The first 100 ns of the same start (vctrl 977 mV) gave the
figures below, on the supply network and on an ideal supply, with the
window from 60 to 100 ns.

| Supply | Start error (ps) | Window error (ps) | vctrl (mV) |
|---|---|---|---|
| Network | -104.5 | -96.9 | 975.8 |
| Ideal | -114.6 | -99.5 | 976.2 |

The offset is therefore not the network's. At the settled point DN lasts
about 288 ps and UP about 180 ps in every cycle, so the pump delivers equal
charge only if its UP current is about 1.6 times its DN current in these
pulses. The characterisation's DC currents at 964 mV give 15.4 against
13.1 uA (1.18), which with the pulse corrections of the pump deck puts the
model's balance at 32 ps. The pump deck takes its pulses at the 500 MHz lock
vctrl (near 1220 mV), so the pulse behaviour of the pump at 970 mV, near the
bottom of its range, is not in the model. The cause inside the pump is not
found yet. The untrimmed pump drifts out of its 5 % match towards both ends
of the vctrl range, and the PFD's reset overlap of about 180 ps multiplies
any mismatch in the pulses.

## 5. The locked start

`signoff sim signoff/colvane.toml loop_250_ff --corner ff_n40C_1v89` on the
working tree over bb889ed (out folder build/loop2/l250_ff) chose tap 10 and
code 7, and the model's lock point there is 962.7 mV with a settled error of
-32.0 ps. On transistors that vctrl leaves the spine about 115 ps behind the
reference, so even the stepped reference edge came 15.5 ps ahead of the
spine. The start gate then held UP until the late spine edge, the first
DOWN pulse ran most of a period, and vctrl fell to 855.8 mV, below the
rail_lo trip (863.5 mV). The logic lost lock at 98.9 ns. The transistor run
printed first_correction_sign 0, locked_transistor 0 and a final-window
error of 1144 ps, and the settling run failed in its fits, so the bench
exited with an error and gave signoff no figure.

The model's lock point at this corner lies about 7 mV below the line's on
transistors (section 2), as at the time of the earlier table, so a start
from the model's lock point with a 100 ps step is not a start in lock here.
The static error of the locked loop at 250 MHz on transistors is therefore
not measured in the two-run form yet.

## 6. The settling fit at 250 MHz

`signoff sim signoff/colvane.toml loop_250_ff --corner ff_n40C_1v89` on
3fe56e7 failed in the settling run's fit: the transistor line deck at the
slowest fit point ended before tap 4's converter fell (lat_f out of
interval). The deck ran to tap 10's rising edge at the slowest point
(fit_start + T + 12 cells + 1 ns), which at 500 MHz also covers the falling
edges of taps 3 and 4 half a period later, but not at 250 MHz, where half a
period is 2 ns. The deck now runs to the later of the two (4 cells + T/2),
which leaves every 500 MHz deck as it was. The fit then ended at 250 MHz at
ff (506 CPU-seconds) on the tree after 3fe56e7.
