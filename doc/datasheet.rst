.. ===========================================================================
.. datasheet.rst   Colvane datasheet
.. ===========================================================================

=================
Colvane datasheet
=================

1. Description
==============

Colvane is a delay-locked loop for SKY130 at 1.8 V that delays the fabric root
clock of a router cluster (250 to 500 MHz) by exactly one reference period to
the cluster's spine. Before each lock the edge detector finds the taps of a
ten-cell line that lie within one period at minimum delay, the logic searches
for the largest tap whose whole path to the spine fits with a guard, and the
start gate makes the first pulse of the phase detector a DOWN pulse, so the
delay can only grow towards one period. Audits of the same latches keep
checking the lock, and rail detectors on the control voltage restart the
sequence after a frequency step or a reference stop. While the low rail
detector is asserted the phase detector is held in reset, so the control
voltage never runs below the line's working range. The pump runs at a quarter of its current
through acquisition, leaves that soft mode after the second good audit and
declares lock only on four good audits at full current, so the handover
never moves the latency after locked rises. The control logic runs on the
reference divided by eight and has a register port of its own.

From SETUP to the declared lock the spine carries the reference clock through
the selected tap. Tap changes break before they make on each tap's low phase
(section 9), so the spine never carries a runt pulse or an extra edge, but its
latency is one period only once locked rises.

2. Registers
============

The register port is a 32-bit APB slave with five word registers. It
answers every access without wait states (pready = 1), sets pslverr on an
access to an unmapped or unaligned address, and ignores writes to STATUS.
Bits not listed read as 0. The registers are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 9 17 9 11 9 45

   * - Address
     - Register
     - Access
     - Bits
     - Reset
     - Function
   * - 0x00
     - CTRL
     - rw
     - [0]
     - 0
     - tap_override: VERIFY tries only the TAP register
   * -
     -
     - rw
     - [1]
     - 0
     - code_override: CODE replaces the capacitor code of each tap
   * -
     -
     - rw
     - [2]
     - 0
     - soft_override: soft follows soft_value
   * -
     -
     - rw
     - [3]
     - 0
     - soft_value
   * -
     -
     - rw
     - [4]
     - 0
     - hold: the sequencer stays in its state
   * -
     -
     - rw
     - [5]
     - 0
     - release_entry: SETUP goes straight to RELEASE with TAP and CODE
   * -
     -
     - rw
     - [6]
     - 0
     - locked_entry: SETUP goes straight to LOCKED with TAP and CODE, over
       release_entry
   * -
     -
     - w
     - [8]
     - 0
     - restart: writing 1 starts a new sequence from SETUP (reads 0)
   * - 0x04
     - TAP
     - rw
     - [3:0]
     - 7
     - Preset tap, taken as 3 below 3 and as 10 above 10
   * - 0x08
     - CODE
     - rw
     - [2:0]
     - 4
     - Preset capacitor code
   * - 0x0C
     - VERIFY_OFFSET
     - rw
     - [3:0]
     - 3
     - First VERIFY try below the DETECT result, in taps
   * - 0x10
     - STATUS
     - ro
     - [2:0]
     - 0
     - State: 0 SETUP, 1 DETECT, 2 VERIFY, 3 RELEASE, 4 LOCKED
   * -
     -
     - ro
     - [7:4]
     - 7
     - Selected tap
   * -
     -
     - ro
     - [10:8]
     - 4
     - Capacitor code
   * -
     -
     - ro
     - [12]
     - 0
     - locked
   * -
     -
     - ro
     - [13]
     - 0
     - no_fit
   * -
     -
     - ro
     - [14]
     - 0
     - stopped: clk_div8 has not toggled for 8 pclk cycles
   * -
     -
     - ro
     - [23:16]
     - 0
     - Loss-of-lock count, saturating at 255

The register port runs on pclk, which is asynchronous to clk_div8. CTRL,
TAP, CODE and VERIFY_OFFSET cross together and reach the sequencer four to
five clk_div8 cycles after their write, so a preset written before the bit
that uses it arrives with it or earlier. Registers written while rst_n is
held take effect in the first SETUP after its release. STATUS
follows the sequencer by up to one clk_div8 cycle and five pclk cycles, and a
field that changes during a read returns either its old or its new value.
rst_n and presetn are independent. The loss-of-lock count clears only on
rst_n. The locked pin and STATUS.locked fall within 11 pclk cycles of the
last clk_div8 edge when the reference stops (110 ns at a 100 MHz pclk), and
rise again only at the next declared lock, because the sequencer restarts
from SETUP when clk_div8 returns (doc/logic.rst, section 7). pclk must run
between 62.5 and about 400 MHz for this bound, and a reference slower than
about 57 MHz reads as stopped. Resetting the register port alone after an odd number of restart
writes requests one more restart.

3. Range of the line
====================

The table below gives the range figures of the drawn line at each corner, as
the model bench prints them. Every figure comes from the block benches of
benches/characterise.sh, run inside the model bench of the .ci/run of commit
daaee7c on a clean clone and read by `colvane-model sweep`, on the extracted
delay line (capacitance only) and the schematics of every other block. t_f is
the fixed path (in_buffer, line_input, tap_convert, tap_mux, out_buffer and
the 200 fF spine), t_min the cell delay at vtop, t_max the cell delay 50 mV
above the rail_lo trip at 250 MHz, and t_slow(f) the slowest cell delay that
still carries full-swing edges at f. The schematic line with estimated wire
loads (commit 40b6010) is given beside it.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quantity
     - ss_125C_1v71
     - tt_027C_1v80
     - ff_n40C_1v89
   * - t_f (ps)
     - 800.5 (774.4)
     - 626.3 (607.4)
     - 499.2 (486.8)
   * - t_min at vtop, 250 / 500 MHz (ps)
     - 265.4 / 250.1 (267.0 / 250.2)
     - 165.0 / 163.2 (164.9 / 163.3)
     - 104.5 / 104.3 (104.8 / 104.5)
   * - t_max (ps)
     - 584.4 (576.3)
     - 520.7 (509.0)
     - 440.3 (430.8)
   * - t_slow at 250 / 375 / 500 MHz (ps)
     - 784.8 / 441.1 / 307.1 (771.7 / 488.6 / 314.4)
     - 787.1 / 506.8 / 371.9 (760.4 / 491.7 / 371.0)
     - 765.5 / 507.9 / 376.4 (714.1 / 466.5 / 356.2)
   * - t_gv (ps)
     - 138.1
     - 104.0
     - 79.6
   * - rail_lo trip (mV)
     - 950.0
     - 901.6
     - 863.5
   * - Tap at 250 / 500 MHz
     - 10 / 4
     - 10 / 7
     - 10 / 10

A tap k below 6 is safe at the frequency where tap k + 1 is just rejected
only if its need, t_min (k + 1)/k + t_gv/k, lies below t_slow there. At
ss_125C_1v71 tap 4 needs 350.7 ps against a t_slow of 356.5 ps at its
boundary (453.9 MHz), 5.9 ps of margin, and tap 5 needs 334.8 ps against
409.9 ps at 404.1 MHz. The margin of tap 4 is too small for the frequency
steps down from tap 4: in the same run 31 steps from 455 to 485 MHz down to
380 to 415 MHz end with the model's edges dying at tap 4 (relock_steps_model,
on signoff/pending with R28). At ff_n40C_1v89 t_max is 440.3 ps, above the
400 ps that the range budget asks for, and line_slow_end reads 410.3 ps on the
delay_line bench (section 7).

4. Model
========

The event-driven model (model/, `colvane-model`) runs the Verilated logic
against a line whose every edge crosses the ten cells one by one at the
delay of the control voltage when it enters each cell, with the delay taken
between the 250 and 500 MHz tables by frequency. An edge that meets a cell
slower than t_slow dies, and so does one below the table's last point. The
pump's currents are integrated into the capacitance of the selected code
between events, the phase detector's reset pulse and both spine guards act
as measured, and the rails switch with their measured hysteresis. rail_lo
follows the control voltage after its measured delay (rail_lo_delay_ps, taken
with vctrl falling through the trip at 10 mV/ns), and holds the phase
detector in reset while it is high.

The model also carries the loop's dynamics that the static tables leave
out, each as an equation whose parameter comes from a block bench at the
corner. The cells see vctrl through v_eff = f vctrl + (1 - f) v_lag, where
v_lag follows vctrl with the lag of vbp (line_lag_ps) and f is the share
that acts at once (line_instant_fraction). A cell's delay grows by g_eff
times the growth of the gap before its input edge, with
g_eff = g exp(1000 / d_g - T / (2 d)) for a cell of delay d at period T and
g measured at delay d_g and 500 MHz (line_gap_gain, line_gap_vctrl_mv). A
pump pulse of width w delivers I(vctrl) (k w + extra), with k the charge of
a PFD pulse over the DC current (pump_pulse_gain) and a share of each
pulse's charge that follows it (pump_memory_pct, pump_memory_tau_ps). All
come from the line_lag and pump decks of benches/characterise.sh.

The settling figure compares the model with the transistor loop on the
same 100 ps phase step at 500 MHz. For each loop e_n is the latency minus
the period of the n-th reference edge after the step and e_inf the mean of
the 8 edges before it. A DLL passes the step straight through its line, so
e_n - e_inf is the loop's impulse response, and P, its sum over 30 edges,
is the part of the step passed to the spine. The residual
r_n = P - sum over m = 1..n of (e_m - e_inf) is the part still to pass, and
the settling figure S = sum over n = 1..30 of |r_n| / P is the time
constant in cycles of a first-order loop. settling_error_pct is
100 |S_model - S_transistor| / S_transistor. The loop bench steps the
reference 79.5 ns after the earliest lock the logic can declare, checks that
the last 8 edges before the step lie within 4 ps peak to peak, and gives the
model the part of its run from the release that led to lock, so the SETUP
tap move is not read. The model starts in RELEASE on the same tap and code,
settles and takes the same step. lock_cycles counts reference cycles
from the release of reset to the declared lock, so it includes SETUP,
DETECT and VERIFY. lock_cycles_from_startb counts from the rise of startb.

The model's figures at each corner are given in the table below. They
come from the model bench of a whole `signoff run signoff/colvane.toml` of
commit 7d20200 on a clean clone (the characterisation of every block at the
corner, then `colvane-model sweep`), on the schematics with estimated wire
loads.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - ss_125C_1v71
     - tt_027C_1v80
     - ff_n40C_1v89
   * - false_locks (cold starts, 250 to 500 MHz, 1 MHz grid)
     - 0
     - 0
     - 0
   * - relock_failures (steps of the 5 MHz grid and across boundaries)
     - 0 of 2562
     - 0 of 2556
     - 0 of 2550
   * - lock_cycles from reset (from startb)
     - 266 (113)
     - 250 (129)
     - 234 (145)
   * - Bandwidth, least and greatest (% of fref)
     - 5.70 / 7.12
     - 4.93 / 6.30
     - 3.37 / 5.51

Every cold start and every step locks at one period at each corner. The
bandwidth of each tap, least and greatest over the frequencies it serves,
is given in the table below (% of fref). The design centre is 5 %.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Tap
     - ss_125C_1v71
     - tt_027C_1v80
     - ff_n40C_1v89
   * - 4
     - 5.90 to 6.96
     -
     -
   * - 5
     - 6.14 to 7.12
     -
     -
   * - 6
     - 5.70 to 7.07
     -
     -
   * - 7
     - 5.75 to 6.95
     - 5.65
     -
   * - 8
     - 5.70 to 6.76
     - 5.66 to 6.17
     -
   * - 9
     - 5.85 to 6.88
     - 5.67 to 6.21
     -
   * - 10
     - 5.88 to 6.82
     - 4.93 to 6.30
     - 3.37 to 5.51

The pump units' current is a copy of the cell tail current taken through an
lvt diode into a standard-threshold mirror. The mirror's ratio grows with
the current, so the loop gain follows the line's gain along its curve, and
tap 10 at ff spans 3.37 to 5.51 % from 250 to 500 MHz where the plain tail
copy gave 5.3 to 12.3 %.

5. Static phase error
=====================

The static phase error before trim is the skew between ref and fb at the
start gate's inputs at which the charge pump delivers no net charge in a
reference cycle. The pfd_cp bench (benches/pfd_cp.sp) finds it on the
schematics of the start gate, PFD, charge pump and loop capacitor at
500 MHz and tt_027C_1v80. Two in_buffer receivers drive ref and fb from
100 ohm sources with 100 ps edges, and each net carries a line_input, an
edge detector input and 15 fF of wire, as in the macro. The replica bias
sets vbp and vtop with the ten cell tails of the line on vbp. The pump runs
at full current with code 3 (tap 6) on the loop capacitor, and vctrl is held
at the lock voltage of 1.30 V through an ammeter whose current is integrated
on 1 pF.

Each trial starts in lock, with the hold released and both PFD sides idle,
and reads the net charge over the third reference period. Trials at an fb
lag of -30 and +30 ps give the first slope, and secant steps follow until
the net charge is below 0.1 fC (about 0.8 ps), within eight trials and
700 ps of skew. A step keeps the previous slope when its last two trials lie within 5 ps, where
the simulator's noise (up to 0.06 fC) would spoil a new one. The figure is
the skew of the last trial less its residual charge over the slope, and a
search that does not converge fails the run. The receivers' own mismatch
is not part of the figure, because the skew is taken after them. The pump
has no trim, so its match to within the figure below rests on the size of
its units (w=24 l=1 for the sources, w=4 l=1 for the sinks). Each run is one
mismatch sample.

The figures of one nominal run and of the 20 fixed-seed mismatch samples
of the static_phase_error_mismatch row, from `signoff sim
signoff/colvane.toml pfd_cp --corner tt_027C_1v80` with `--samples 0` and
`--samples 20` on the schematics of commit cb2c233, are given in the table
below. A negative offset means that fb leads ref at zero charge.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure
     - Nominal
     - 20 samples
   * - Offset at zero charge, range (ps)
     - -5.2
     - -18.3 to +12.5
   * - Offset, mean and standard deviation (ps)
     - -5.2
     - -3.0 and 6.5
   * - static_phase_error_ps, worst (limit 100)
     - 5.2
     - 18.3 (sample 12)
   * - Pump gain, slope of the net charge (uA)
     - 141.9
     - 120.7 to 176.0

A run of the bench takes about 12 CPU-seconds, most of it in three
transients of 5.1 ns each.

6. Charge pump
==============

The pump steers four units of the cell tail's copy into vctrl or into an
idle node, which a one-stage follower holds at vctrl, so each steered node
switches between two equal voltages and a pulse leaves no charge for the
cycles after it. I_dn comes from an untrimmed copy of one source and sink
pair, and no servo acts inside the loop. In soft mode units 2 to 4 stay
biased with their drains parked on the idle node, so switching soft moves
no gate and no bias node. The pump_memory bench drives PFD-shaped pulses of
20 to 200 ps at 500 MHz into the loop capacitor at each corner's lock vctrl.
Its figure is the largest charge of the five idle cycles after a pulse of
50 ps or more, over the pulse's own charge, at full and quarter current. The
figures from the whole `signoff run signoff/colvane.toml` of commit 7d20200
on a clean clone (benches pump_memory and loop) are given in the table
below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - ss_125C_1v71
     - tt_027C_1v80
     - ff_n40C_1v89
   * - memory_pct (limit 5 %, project row)
     - 1.31
     - 4.79
     - 1.67
   * - Largest error from soft's fall to the step (ps)
     - -32.0
     - -9.3
     - -6.3
   * - lock_error_max_ps, from locked's rise to the step (limit 60 ps)
     - 19.98
     - 5.78
     - 4.11

A PFD pulse on the real loop capacitor delivers less charge per picosecond
of width than the DC current (at tt 108 uA at code 7 and 77 uA at code 0
against about 136 uA), because the steered nodes share each pulse's charge
with vctrl. The model does not carry that share yet
(doc/notes/model-agreement-attempts.md).

7. Layout of the delay line
===========================

The delay line (line_input, ten delay cells, the dummy cell and the replica
bias) is the first drawn block. layout/delay_line.tcl draws it in Magic from
the kit's own device generators, and `make layout` writes the layout into
build/layout. The delay cell is drawn once and placed eleven times, with its
tail split into ten fingers. vctrl runs between grounded shield wires under a
metal3 ground plane, which the taps cross on metal4, and vbp runs between
shields that no tap crosses. Each tp and tn pair runs side by side with equal
drawn lengths. The replica bias sits at the end of the line beside its
1.8 pF vtop capacitor. doc/plots/delay_line_layout.png (written by
`make layout-plot`) shows the layout.

The figures below come from `signoff run signoff/colvane_line.toml` in the
.ci/run of commit daaee7c on a clean clone. The layout passes the kit's DRC
deck and Magic's full rules, and netgen matches it to circuits/delay_line.sp.
The netlist is extracted with capacitance only, and the wiring capacitance
of each net is summed from that run's extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - Size
     - 201.5 x 44.3 um (8932 um2)
   * - Extracted wiring capacitance, all nets
     - 860.5 fF
   * - vctrl / vbp / vtop (wiring only)
     - 42.6 / 100.7 / 99.7 fF
   * - Each tap, tp / tn
     - 7.9 / 7.4 fF
   * - vctrl to all twenty taps
     - 0.85 fF

Every tp carries about 0.5 fF more than its tn, because the tp wires run
between other wires and the tn wires at the edge of the tap tracks.

The delay_line bench on the extracted line gives the figures in the table
below (same run). The extracted line runs at 0.62 to 0.65 of the speed of the
schematic line without wire loads. Its t_min lies within 1 % of the
schematic with the estimated wire loads that the earlier figures used.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - ss_125C_1v71
     - tt_027C_1v80
     - ff_n40C_1v89
   * - t_min at 250 / 500 MHz (ps)
     - 264.9 / 250.7
     - 164.0 / 162.9
     - 103.7 / 103.9
   * - t_max, line_slow_end (ps, at least 400)
     - 552.0
     - 489.4
     - 410.3
   * - t_slow at 500 MHz (ps)
     - 288.5
     - above 404.4
     - above 315.5
   * - rail_lo trip (mV)
     - 969
     - 917
     - 877
   * - Power of the line (mW)
     - 2.18
     - 3.51
     - 5.57

"Above" means that every point of the sweep carried full swing at 500 MHz.

8. Supply network of the loop bench
===================================

The loop bench feeds the macro through the network of
benches/supply_network.sp, which stands for the cluster's supply as the macro
sees it. It is the bench's environment and not part of the IP. The macro's
vdd and vss sit on the network's on-chip side, and the spine load returns
to the macro's vss, because the spine is wiring on the same die. The
reference source and the logic's drivers stay on the board's ground, so the
bounce of the macro's own ground adds to the latency measured from ref_in.
The figures below from the run of daaee7c were taken with the spine load on
the board's ground.
power_mw is read at the board source and includes the network's own loss
(about 0.01 mW at ss). The values are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Element
     - VDD
     - VSS
   * - Package inductance (bond wire and pin)
     - 2 nH
     - 2 nH
   * - Package resistance
     - 0.1 ohm
     - 0.1 ohm
   * - On-chip grid resistance to the macro
     - 0.5 ohm
     - 0.5 ohm
   * - Decoupling at the macro, with its series resistance
     - 500 pF, 1.5 ohm
     -

The loop's 4 nH and 500 pF resonate at 113 MHz with a Q near 1.05, so the
package does not ring at 250 to 500 MHz. No mutual inductance between the two
bond wires is taken.

With this network the loop bench of the .ci/run of commit daaee7c gives a
latency spread (deterministic_jitter) of 2.05 / 1.55 / 1.62 ps pp at tt / ss /
ff on the extracted line, against 8 ps at ss. The dj_sources bench starts the
loop locked at ss (tap 4, code 1, vctrl 50 mV above lock, release_entry) and
removes one source in each run. Its figures at ss are given in the table
below (doc/notes/loop-supply-network.md names each run's folder). The audits'
supply current through the network is the largest source, and the latency
repeats with the audits' 16-cycle pattern.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Run at ss_125C_1v71
     - Schematic line (ps pp)
     - Extracted line (ps pp)
   * - Every source, with the network
     - 1.551
     - 1.535
   * - Ideal supply
     - 0.343
     - not run
   * - Divider on its own ideal supply
     - 1.613
     - not run
   * - Audits held off
     - 0.232
     - 0.246
   * - Pump held (vctrl 50 mV above lock)
     - 1.329
     - not run
   * - Ideal supply and audits off
     - 0.010
     - not run

9. Spine through tap changes
============================

Each tap_mux leg takes its select through its own enable register, a static
flip-flop clocked on the falling edge of the leg's tap, and a leg can turn on
only while no leg is on. A tap change therefore drops the old leg at the
start of its tap's low phase and brings in the new one at the start of its
own low phase after that, so every high pulse on the spine is a whole tap
pulse and every low gap is at least a tap's low time. The change reaches the
spine within 2.73 periods of sel, and the sequencer arms each VERIFY try one
clk_div8 cycle after it sets the tap.

From SETUP to lock the spine carries the reference clock through the
selected tap, delayed by the line at its current vctrl. Its period is the
reference's, and its phase moves as the line is preset to vtop in SETUP and
as the loop acquires. At each tap change (reset, restart, release entry and
every VERIFY try) the spine stays low for one to three periods. It never
carries a pulse shorter than 0.4 T or an extra edge. Its latency is one
period only once locked rises, and the cluster must not rely on it before
then. The legs' registers come out of power-up in any state, so the spine
is defined from the first falling edge of each tap after the reference
starts.

The spine_glitch bench drives tap_convert, tap_mux and out_buffer from the
extracted line at the corner's lock vctrl and changes sel 32 times among taps
3, 4, 7, 9 and 10, twice at each of 16 phases of the taps. Its figures are
given in the table below (schematic mux and converters on the extracted
line, `signoff sim signoff/colvane.toml spine_glitch` at each corner on the
mux of commit 71c4cc5). The old mux's figures, with each select taken
straight to its leg, are those of the same bench before the registers were
added.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (limit)
     - ss_125C_1v71
     - ff_n40C_1v89
     - Old mux, ss / ff
   * - Shortest spine pulse (at least 0.4 T)
     - 0.4225 T
     - 0.4715 T
     - 0.1655 / 0.1266 T
   * - Extra edges (none)
     - 0
     - 0
     - 1 / 6

The eight registers add 272 transistors to the macro's netlist, and a 20 ns
run of the whole transistor macro in SETUP (schematic cells, extracted line)
at ff_n40C_1v89 takes 41 % more transient CPU time with them (70.4 against 99.1 s, see the note on tap changes on the spine,
section 6).

10. Random jitter
=================

The random jitter is an estimate. ngspice's devices are silent in a
transient, so the jitter bench takes each noisy node's impulse sensitivity
from small charge kicks at 20 phases of the cycle on the open path (receiver,
extracted line, converters, mux, spine driver) at the tt lock of tap 7, and
each node's noise current from .noise at the path's bias points, flicker
included. Each source is shaped by the loop (the line's noise passes above
the loop bandwidth, vctrl's below it), integrated from 10 kHz to 250 MHz and
summed in squares by `colvane-measure jitter`. The loop's beta (0.311, 4.95 %
of fref) comes from the same run's pump current, line gain and vctrl
capacitance. doc/plots/phase_noise.png (written by scripts/phase_noise_png.py,
`make phase-noise-plot`) shows the phase noise by source. The figures below
come from `signoff sim signoff/colvane.toml jitter --corner tt_027C_1v80` on
the extracted line, made before the whole run, beside the budget of the
Colvane architecture, section 4.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Source
     - Estimate (ps rms)
     - Budget (ps rms)
   * - Receiver
     - 0.048
     - 0.4
   * - Cells, line_input and vbp
     - 0.843, 0.026 and 0.316
     - 1.3
   * - tap_convert
     - 0.236
     - 0.5
   * - tap_mux
     - 0.067
     - 0.4
   * - out_buffer
     - 0.048
     - 0.5
   * - vctrl (pump, replica and loop capacitor)
     - 0.338
     - 0.6
   * - Total, 10 kHz to 250 MHz at 500 MHz
     - 0.995
     - 1.8 (limit 4, stretch 2.5)

The bias points are the path's input held low and held high, with the larger
spectrum taken at each frequency. The feedback receiver, the start gate and
the PFD were not kicked (doc/notes/jitter-estimate.md).

11. Supply ripple
=================

The ripple bench runs the loop at tt through the supply network with a
20 MHz sine of 20 mV amplitude on the board supply. It takes its tap and code
from DETECT and VERIFY runs in the same bench (tap 7, code 4 at 500 MHz),
starts locked through release_entry with vctrl at 1.400 V, and reads the
latency's spread over two ripple periods (50 reference edges) after 24 ns of
settling. The figures below come from `signoff sim` before the whole run,
with the spine load still on the board's ground (out folders
build/ripple_tt and build/ripple_paths_tt). Each path run puts the ripple
on that path's supply alone.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Ripple on
     - dj_pp_ps
     - vctrl ripple (mV)
   * - The whole board supply (stretch row, at most 15 ps)
     - 17.141
     - 4.52
   * - Replica bias alone
     - 96.253
     - 27.75
   * - vtop's divider and buffer alone
     - 2.332
     - 0.39
   * - The three receivers alone
     - 3.665
     - 0.91
   * - out_buffer alone
     - 2.962
     - 0.76

The replica bias rejects the ripple only while the cells see the same ripple
as the replica, so ripple on its supply alone is far the largest case. Every
other path alone gives 2.3 to 3.7 ps, so the line with its replica,
line_input and converters on one rippled supply dominates. With the whole
supply rippled 17.1 ps remain, above the 15 ps stretch row
(doc/notes/loop-supply-ripple.md). The receivers and out_buffer runs were
made with benches/ripple.sh on the same netlist (out folders
build/lead_ripple_receivers and build/lead_ripple_out_buffer).


12. Closed loop on transistors
==============================

The loop is signed off in two runs at 500 MHz at every corner (bench loop),
because the whole transistor acquisition takes over an hour a corner.

The settling run starts from reset with the tap and code that DETECT and
VERIFY chose on transistors in the same bench written as presets, so that
the logic goes from its SETUP cycles straight to RELEASE (release_entry),
and runs soft mode and the handover to a declared lock, and on for 20
reference cycles. vctrl starts where SETUP holds it, at vtop, as after a
search. The search itself runs on transistors (the DETECT and VERIFY runs
of the bench) and, with the whole sequence, in the main job below; an
earlier form of the run also went through DETECT and VERIFY on the fitted
line, which took 178 ns of its 410 and made the whole run miss CI's time
(review item R40). The line, its ten tap converters and div8 are behavioural
in it. They are fitted in the same bench to the corner's characterisation
(each cell's delay against vctrl with vbp's lag, the swing limit t_slow at
which an edge dies) and to transistor runs of the line, the converters and
the divider at three vctrl points. The replica bias stays the drawn one, and
the cells' load on vctrl and vbp is measured in the same bench. Every other
block is transistors, on the supply network of section 8, with the logic
through d_cosim.

The transistor run holds the whole macro as transistors (extracted line,
supply network). The tap and code come from DETECT and VERIFY runs on
transistors in the same bench, vctrl is preset at the model's lock point on
the corner's characterisation, and the logic enters LOCKED through
locked_entry, so that its audits and loss-of-lock detection act. Every
reference edge from the first after startb rises is 100 ps late, so the
spine starts about 100 ps early and the first pulse is a DOWN pulse. The run
lasts 32 reference cycles after that edge, and the last 16 (a whole pattern
of the audits) give the locked figures. The model is started the same way
for settling_error_pct. setupb, soft, sel and cap are held at their LOCKED
values by the bench, because the co-simulation's bridges drive every logic
output low for their first 400 ps.

The figures of the whole run of commit 3fe56e7 (`signoff run signoff/colvane.toml`
from .ci/run on a clean clone with an empty HOME, 8 cores, bench loop; the
schematic blocks with the extracted line) are given in the table below. Each
row names its run. locked is 1 where the settling run declared and held lock
and the transistor run held it at one period with a first correction of the
right sign; it was 1 at every corner. settled is printed beside it.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt_027C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - Settling run: locked_settling
     - 1
     - 1
     - 1
   * - Settling run: tap and code (presets from DETECT and VERIFY on transistors)
     - 7, 4
     - 4, 1
     - 10, 7
   * - Settling run: lock declared after release (ns)
     - 192.0
     - 192.0
     - 192.0
   * - Settling run: first_pulse_down
     - 1
     - 1
     - 1
   * - Settling run: soft-mode error (ps)
     - -15.188
     - -42.688
     - -59.012
   * - Settling run: handover_excursion_ps
     - -11.403
     - -32.430
     - -25.250
   * - Settling run: lock_error_max_ps (limit 60)
     - 11.40
     - 20.82
     - 6.02
   * - Settling run: settled (last eight edges within 4 ps pp)
     - 1
     - 0
     - 1
   * - Transistor run: tap and code from DETECT and VERIFY
     - 7, 4
     - 4, 1
     - 10, 7
   * - Transistor run: vctrl preset, model lock point (mV)
     - 1326.64
     - 1263.47
     - 1270.71
   * - Transistor run: first error (ps)
     - -86.589
     - -92.374
     - -86.808
   * - Transistor run: first_correction_sign
     - 1
     - 1
     - 1
   * - Transistor run: locked_transistor
     - 1
     - 1
     - 1
   * - Transistor run: latency_periods
     - 1
     - 1
     - 1
   * - Transistor run: static_phase_error_ps (limit 60)
     - 3.588
     - 8.573
     - 4.289
   * - Transistor run: dj_pp_ps (limit 8 at ss)
     - 1.550
     - 1.951
     - 1.667
   * - Transistor run: power_mw (limit 8 at tt)
     - 7.802
     - 5.975
     - 9.105
   * - Transistor run: settling, transistors and model (cycles)
     - 2.061, 2.098
     - 2.801, 1.638
     - 2.080, 2.869
   * - Transistor run: settling_error_pct (limit 20)
     - 1.78
     - 41.52
     - 37.93
   * - Transistor run: residual centroids, transistors and model (cycles)
     - 3.455, 3.099
     - 4.039, 2.641
     - 3.668, 3.882

The whole transistor acquisition from reset through lock and a 100 ps step
(362 ns) is the main job (bench acquisition, `make loop`). It was run once at
each corner on commit 71c4cc5, the retimed mux's first commit (as bench loop
at that commit), beside other simulations. Its figures are given in the
table below (doc/notes/loop-acquisition-retimed-mux.md).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt_027C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - Tap and code
     - 7, 4
     - 4, 1
     - 10, 7
   * - Lock declared after release (ns)
     - 192
     - 192
     - 192
   * - locked
     - 1
     - 1
     - 1
   * - latency_periods
     - 1
     - 1
     - 2 (edges paired one off, see below)
   * - static_phase_error (ps)
     - 3.60
     - 8.66
     - 4.24
   * - lock_error_max (ps)
     - 4.29
     - 9.46
     - 129.02 (includes the step, see below)
   * - dj_pp (ps)
     - 1.534
     - 1.786
     - 1.638
   * - power (mW)
     - 7.808
     - 5.981
     - 9.111
   * - settling_error (%)
     - 5.94
     - 20.29
     - not measured
   * - Wall minutes on one thread
     - 104
     - 84
     - 134

At ff the bench's latency copy began with a last edge of the old mux leg, so
every spine edge was paired with the reference edge after its own. The
spine's edge spacing shows one continuous lock, at 2000 ps within 2 ps before
the step. The ff figures of latency, lock error and settling from that run
are therefore not the loop's, and the bench's anchor must be moved past the
old leg's last edge.
