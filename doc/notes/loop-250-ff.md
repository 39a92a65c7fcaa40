# Loop at 250 MHz at ff

## 1. Bench

Bench loop_250_ff runs the whole macro on the supply network at
ff_n40C_1v89 and 250 MHz, with the logic in the run through d_cosim. The
logic is started by release_entry on tap 10 and code 7 and enters RELEASE on
the clk_div8 edge near 34.4 ns. The bench holds setupb high, soft low and
sel and cap at the presets from the start, so vctrl keeps its preset through
the logic's SETUP cycles and the pump runs at full current from the release.
vctrl starts at 979 mV through `.ic`. The run lasts 492 ns with a 20 ps
maximum step, which leaves room for the earliest lock (96 reference cycles
after the release, near 420 ns) and a final window of the 16 reference edges
from 426 to 486 ns, one whole pattern of the audits.

The model's block benches run beside the transient at the same corner. The
model then locks from a cold start at 250 MHz, which must give the preset
tap and code, and runs a phase step of the size of the start's offset from
its own settled lock. The start is compared with that step edge by edge on
the residual, the offset not yet removed after each edge.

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

The whole run (`signoff sim signoff/colvane.toml loop_250_ff --corner
ff_n40C_1v89`, out folder build/l250_ff, circuits/tap_mux.sp as committed at
d67a79c) had not finished after 67 minutes and 63 CPU-minutes of its
transient on a shared machine, beside 7.8 CPU-minutes of characterisation.
The first 100 ns of the same deck with vctrl at 977 mV, in section 4, show
the start and the settled error.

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
