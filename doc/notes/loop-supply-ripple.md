# Supply ripple of the locked loop at tt

## 1. Bench

Bench ripple (benches/ripple.sh) starts the transistor loop locked and puts
a 20 MHz sine on the board supply source (board_vdd) of the supply network
that the loop bench uses. The specification's 20 mV is taken as the
amplitude, so the board sees 40 mV peak to peak, the harder of the two
readings. The ripple starts at 20 ns, just after the logic's release.

The start is taken as the loop bench takes it. DETECT and VERIFY try runs on
a clean supply give the tap and code (tap 7, code 4 at tt), and the logic is
built with them as presets and enters RELEASE through release_entry. setupb
is held high from the start so that vctrl keeps its preset through the
logic's SETUP cycles, soft is held low so that no handover comes, and sel and
cap are held at the chosen tap and code so that they never pass through the
logic's reset values, whose change would share charge onto vctrl. vctrl
starts at 1.400 V with .ic, which puts the spine 136 ps ahead of the
reference at release on a clean supply. The lock value is near 1.33 V.

dj_pp_ps is the peak-to-peak latency at spine_fb over 50 reference edges
from 44 to 146 ns, two ripple periods. The spread from 28 to 44 ns, the
spread of each ripple period and the drift of the static phase error from
the first period to the second are printed to show that the loop has
settled. rail_ripple_mv is the 20 MHz amplitude of the macro's own vdd less
its vss over the window.

## 2. Paths

With arguments the bench puts the ripple on one path's supply at a time and
leaves the board source clean. The path's supply node is fed from the
macro's vdd through a series 20 MHz source of 20 mV amplitude, so the block
still draws its current through the network. The network passes 20 MHz to
the macro's rails nearly unchanged (rail_ripple_mv below). The drawn line is
one flat extracted netlist with a single vdd, so its copy moves the supply
terminal of every element on a named group of nodes to its own port. The
paths are listed in the table below.

| Path | Instances on the rippled supply |
|---|---|
| replica_bias | inside xline: the bias reference (Xrbias), the replica tail (Xreptail, ten fingers) and pair (Xrepin), and the servo amplifier's PMOS (Xampdioa, Xampdiob, Xampup, Xampturn), with their wiring capacitance to vdd (22 elements) |
| vtop_divider | inside xline: the vtop divider (Xrtop) and the vtop buffer's PMOS (Xbufdioa, Xbufdiob, Xbufup, Xbufturn), with their wiring capacitance to vdd (18 elements) |
| receivers | xref_buf, xfb_buf and xaux_buf (the three in_buffer instances) |
| out_buffer | xout |

The bias reference Xrbias also feeds the vtop buffer's tail, and it is
counted with replica_bias. The delay cells, the line's input stage, the tap
converters, the multiplexer, the pump, the PFD, the divider and the edge
detector are on the clean supply in every path run.

## 3. Results

Every run below is at tt_027C_1v80 on the extracted line, with the
schematic of every other block and circuits/tap_mux.sp as committed at
092d07a. The whole-supply case is
`signoff sim signoff/colvane.toml ripple --corner tt_027C_1v80 --out build/ripple_tt`
(37 minutes, 33.9 CPU-minutes, of which 27.6 in the locked-start deck and the
rest in the try runs). The path cases are benches/ripple.sh with the
arguments replica_bias and vtop_divider, run with the same header and
netlist in build/ripple_paths_tt/bias (39 minutes, 36.1 CPU-minutes with the
try runs). The figures are given in the table below.

| Figure | supply | replica_bias | vtop_divider |
|---|---|---|---|
| dj_pp_ps | 17.141 | 96.253 | 2.332 |
| static_phase_error_ps | 0.660 | 8.369 | 0.339 |
| first_period_dj_pp_ps | 16.440 | 96.253 | 2.146 |
| second_period_dj_pp_ps | 17.141 | 95.418 | 2.286 |
| period_drift_ps | -0.01 | 0.32 | -0.01 |
| settle_spread_ps (28 to 44 ns) | 16.244 | 40.943 | 5.985 |
| rail_ripple_mv | 20.36 | 0.68 | 0.42 |
| vctrl_ripple_mv | 4.52 | 27.75 | 0.39 |
| vctrl_mv | 1333.5 | 1331.2 | 1334.6 |
| CPU-minutes of the deck | 27.6 | 16.5 | 14.1 |

Every run kept latency_periods at 1 over 50 edges, and the two ripple
periods of each run agree within 1 ps in spread and in static phase error,
so the window is in lock. The spread from 28 to 44 ns already holds the
ripple and is no settling figure by itself.

The receivers and out_buffer paths were not run. They are
`benches/ripple.sh receivers out_buffer` (about 55 minutes with the try
runs), or bench ripple_paths, which runs all four.

An earlier form of the bench, with vctrl starting at 1.370 V and the ripple
on from 0 ns (window 40 to 142 ns, out folder build/ripple_tt_first, 30
CPU-minutes), gave dj_pp_ps 17.615 and a static phase error of 0.638 ps. The
same start left the spine only about 10 ps ahead at release in the
replica_bias case, which the bench's guard stopped, and the start was moved.

## 4. Dominant path

The stretch row (at most 15 ps peak to peak) is missed by 2.1 ps. The
latency follows the rail's ripple with a lag of about a quarter of a ripple
period, and vctrl carries 4.5 mV of the ripple, so the loop corrects part of
the error. 20 MHz lies close to the loop's bandwidth (about 5% of the
reference), so the loop cannot remove much more.

The path runs do not add up to the whole-supply figure. Ripple on the
replica alone gives 96 ps, more than five times the whole-supply figure,
because vbp then follows a supply that the cells' tails do not see, and the
tails' current moves with the 20 mV between them. With the whole supply
rippled, the replica and the cells move together and most of that cancels.
The replica_bias figure is therefore the sensitivity to a difference between
the replica's supply and the cells' supply (about 2.4 ps per mV peak to peak),
and it sets how closely the two must share one strap. The whole-supply figure
is what the cancellation leaves. Ripple on the vtop divider and buffer alone
gives 2.3 ps, because vtop reaches the loop only through the off sections of
the loop capacitor, the rail detector and the setup switch.

What the replica does not copy is the likely remainder: the CMOS stages
between the reference pin and the spine that the replica does not control
(line_input, tap_convert, tap_mux and out_buffer). This has not been
separated yet. The out_buffer run and a run with the ripple on the line
input, converters and multiplexer would show it. Two changes would cut the
figure, and neither has been simulated. A local RC filter on the supply of
the line and its CMOS path (tens of ohms and a few nF, a corner of a few
MHz) would attenuate 20 MHz by about five times, at the cost of tens of mV
of headroom at ss, where the line already has little room at 500 MHz. A
regulator for the same stages would do more, at the cost of power and a new
block.

## Receivers and out_buffer

The two remaining path runs were made with `benches/ripple.sh receivers` and
`benches/ripple.sh out_buffer` on the header and netlist of build/ripple_tt
(the mux before its enable registers, the spine load on the board's ground),
in folders of their own under build/, 12.6 and
12.7 CPU-minutes of deck each. Ripple on the three receivers alone gives
3.665 ps pp and on out_buffer alone 2.962 ps pp, each with 50 edges at one
period. Every named path alone therefore stays at 2.3 to 3.7 ps, except the
replica alone, whose 96 ps is a difference between its supply and the cells'.
The part of the 17.1 ps that no single run takes is the line itself with its
replica, line_input and the converters on one rippled supply, so the line's
own supply rejection dominates. The RC filter above would act on that part.
