# Loop supply network and the sources of deterministic jitter at ss

## Network

The loop bench feeds the macro from the board through the subcircuit
supply_network (benches/supply_network.sp) instead of an ideal source. Its
far side (board_vdd, board_vss) is where a ripple source goes. The elements
are listed in the table below.

| Element | Value | Reason |
|---|---|---|
| Package, VDD (bond wire and pin) | 2 nH, 0.1 ohm | 1.5 mm bond wire and a QFN pin |
| Package, VSS | 2 nH, 0.1 ohm | the same, on its own pin |
| On-chip grid, each rail | 0.5 ohm | met4 and met5 straps from the pads, 1.7 mV at 3.4 mA |
| Decoupling at the macro | 500 pF, ESR 1.5 ohm | about 0.06 mm2 of thin-oxide MOS decap, stated as an ideal C because it belongs to the bench |

The loop of 4 nH and 500 pF resonates at 113 MHz. Its characteristic
impedance is 2.8 ohm against 2.7 ohm of loop resistance with the ESR, so Q is
about 1.05. No mutual inductance between the two bond wires is taken, which is
the pessimistic case. An AC run of the network alone gives the impedance seen
by the macro in the table below.

| Frequency | DC | 20 MHz | 115 MHz (peak) | 250 MHz | 500 MHz |
|---|---|---|---|---|---|
| Impedance (ohm) | 1.2 | 1.33 | 3.6 | 2.2 | 1.7 |

The spine load, the reference source and the logic's drivers stay on the
board's ground. Their return currents cross the package inductance, so the
macro's ground rings near 5 GHz against the board's ground, by about
150 mV at each edge. vctrl and the pump's pulses are read against the macro's
own ground in bench dj_sources for that reason. The loop bench's
lock_vctrl_mv and vtop_mv are read against the board's ground, which sits
about 2 mV below the macro's ground (3.4 mA through 0.6 ohm).

## Loop bench with the network

Bench loop at ss_125C_1v71 on the schematic line (out folder
build/supply_loop_ss, in a copy of the tree at a4509e3, 41 minutes) gave the
figures below, beside those of the whole run of 7d20200 on an ideal supply.

| Figure | Ideal supply | Network |
|---|---|---|
| locked | 1 | 1 |
| latency_periods | 1 | 1 |
| static_phase_error_ps | 19.82 | 12.1 |
| dj_pp_ps | 0.35 | 1.564 |
| power_mw | 5.79 | 5.794 |
| lock_vctrl_mv | 1257 | 1263.5 |
| soft_error_ps | -40.5 | -28.4 |
| handover_excursion_ps | -32.0 | -20.4 |
| lock_error_max_ps | 19.98 | 12.88 |
| settling_error_pct | 42.67 | 67.33 |

The loop settled before the step (pre_step_spread_ps 1.547). power_mw is read
at the board source and includes the network's own loss, under 0.05 mW.
deterministic_jitter stays within the specification's 8 ps at 1.56 ps on the
schematic line. model_agreement still misses its limit at ss.

## Sources of deterministic jitter

Bench dj_sources (benches/dj_sources.sh) starts the loop locked: tap 4 and
code 1, vctrl 50 mV above its lock value with .ic, the logic entering RELEASE
through its register port with release_entry, soft held low and setupb held
high from the start. It reads the latency's spread over the 31 reference
edges from 64 to 124 ns, after the spread from 40 to 64 ns. Each variant
removes one source. The first four rows are
`signoff sim signoff/colvane.toml dj_sources --corner ss_125C_1v71` on the
schematic line (out folder build/supply_dj_ss, in a copy of the tree at
a4509e3, 64 minutes). That run stopped on pump_held, because it read pulse
widths where the held pump has none, and pump_held was run again alone once
the widths were skipped for it (out folder build/supply_dj_pump_held). The
last four rows are single variants of the same script (out folders
build/supply_dj_ideal_audits_off, build/supply_dj_quiet,
build/supply_dj_network_quiet and build/supply_dj_substrate).

| Run | Sources left | dj_pp_ps |
|---|---|---|
| network | all | 1.551 |
| ideal_supply | audits and divider, no network | 0.343 |
| divider_supply (divider on its own ideal supply) | audits through the network | 1.613 |
| audits_off (arm held low, good audits fed to the logic) | divider through the network | 0.232 |
| pump_held (startb held low, PFD in reset) | no pump pulses | 1.329 |
| ideal supply and audits off | divider, no network | 0.010 |
| ideal supply, audits off, divider on its own supply | none | 0.010 |
| network, audits off, divider on its own supply | the macro's own current | 0.278 |
| network with 20 ohm from the macro's ground to the board's | all, common-mode ringing damped | 1.455 |

The locked-start deck reproduces the full loop bench (1.551 against 1.564 ps
with the network, 0.343 against 0.345 ps on an ideal supply, and the same
static phase error), so the attribution holds for the loop bench.

With the pump held the spread is 1.329 ps against 1.551 ps, with vctrl left
50 mV above lock, so the pump's own share is about 0.2 ps. Its pulses keep
one width from cycle to cycle (up and down within 0.13 and 0.60 ps on an
ideal supply, 0.65 and 1.00 ps with the network), and vctrl sampled at the
reference edges moves by 0.17 mV peak to peak on an ideal supply and 0.25 mV
with the network. The ripple within each cycle (178 mV peak to peak on an ideal
supply, 6.3 mV with the pump held) comes from the pump's switching, and it
repeats every cycle, so it moves every edge alike.

## What dominates

The audits dominate. With them off the spread falls from 1.55 to 0.23 ps,
while the divider on its own supply leaves it at 1.61 ps. On an ideal supply
the audits' kickback through the latches gives 0.33 ps and nothing else gives
more than 0.01 ps, so about 1.2 ps of the audits' share comes through the
network, as their switching current moves the rails under the line and the
receivers. The latency repeats a pattern of 16 reference cycles, one audit
every second clk_div8 cycle. Damping the ground's ringing with a 20 ohm
substrate path takes off only 0.1 ps. Against the budget in the Colvane
architecture, section 4 (divider and logic 3 ps, audit kickback 3 ps, ripple
2 ps), the audits take about 1.3 ps, the divider and logic under 0.3 ps and
the pump's ripple about 0.2 ps.

## Extracted line

The same script on a copy of the tree at daaee7c, which has the drawn line
(the network variant at ss_125C_1v71, out folder build/supply_dj_extracted,
17 minutes),
gave dj_pp_ps 1.535 with a static phase error of -1.1 ps and vctrl at lock
1273.6 mV. The ss presets (tap 4, code 1, vctrl 1263 mV) were read on the
schematic line, so vctrl started 40 mV above lock there, and the first pulse
after release was still a DOWN pulse (441 ps). The audits_off variant on the
same copy (out folder build/supply_dj_extracted_audits_off) gave 0.246 ps, so
the audits dominate on the drawn line as well.

## Start of the locked-start deck

A first locked start had vctrl 8 mV above lock, which left the spine 20 ps
ahead of the reference. The PFD's UP side was still held when the reference
edge arrived, so the first DOWN pulse ran a whole period and the latency
overshot by 355 ps before the loop recovered. The deck now starts 50 mV above
lock (about 110 ps ahead at ss), as VERIFY's guard does in the loop bench.

## Spine load on the die's ground

The spine load (the 200 fF pi) returned to the board's ground, so every spine
edge's charging current crossed the package inductance, and the macro's
ground rang against the board's. Read against the board's ground, vctrl rang
by 373 to 456 mV peak to peak within a cycle in the loop bench of daaee7c, and
the PFD made 1.14 to 1.37 ps of pulse per ps of skew at its pins while the
loop settled (doc/notes/model-agreement-attempts.md, attempt 4). The spine
is the cluster's wiring on the same die, so its load returns through the
die's ground at the macro. The loop bench and the locked-start benches
(benches/loop/deck.sh) now put it on the macro's vss. The kept loop decks
of daaee7c, rerun in plain ngspice with only that change, locked at the same
times at every corner, with vctrl's ringing down to 30 to 32 mV and static
phase errors of -3.74, -9.37 and +4.71 ps at tt, ss and ff (dj 1.59, 1.69 and
1.59 ps pp). The reference source and the logic's drivers stay on the
board's ground.
