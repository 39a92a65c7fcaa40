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
voltage never runs below the line's working range. The control logic runs
on the reference divided by eight and has a register port of its own.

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
rst_n. Resetting the register port alone after an odd number of restart
writes requests one more restart.

3. Range of the line
====================

The table below gives the range figures of the schematic line at each
corner, as the model bench prints them. Every figure comes from the block
benches of benches/characterise.sh, run inside the model bench of a whole
`signoff run signoff/colvane.toml` of commit 40b6010 on a clean clone and
read by `colvane-model sweep`, on the
schematics with estimated wire loads. No figure here comes from an
extracted layout. t_f is the fixed path (in_buffer, line_input, tap_convert,
tap_mux, out_buffer and the 200 fF spine), t_min the cell delay at vtop at
250 MHz, t_max the cell delay 50 mV above the rail_lo trip at 250 MHz, and
t_slow(f) the slowest cell delay that still carries full-swing edges at f.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quantity
     - ss_125C_1v71
     - tt_027C_1v80
     - ff_n40C_1v89
   * - t_f (ps)
     - 774.4
     - 607.4
     - 486.8
   * - t_min at vtop, 250 / 500 MHz (ps)
     - 267.0 / 250.2
     - 164.9 / 163.3
     - 104.8 / 104.5
   * - t_max (ps)
     - 576.3
     - 509.0
     - 430.8
   * - t_slow at 250 / 375 / 500 MHz (ps)
     - 771.7 / 488.6 / 314.4
     - 760.4 / 491.7 / 371.0
     - 714.1 / 466.5 / 356.2
   * - Tap at 250 / 500 MHz
     - 10 / 4
     - 10 / 7
     - 10 / 10

A tap k below 6 is safe at the frequency where tap k + 1 is just rejected
only if its need, t_min (k + 1)/k + t_gv/k, lies below t_slow there. At
ss_125C_1v71 tap 4 needs 350.7 ps against a t_slow of 371.1 ps at its
boundary (459 MHz), and tap 5 needs 335.3 ps against 442.6 ps, so tap 4
holds up to 500 MHz. At ff_n40C_1v89 t_max is 430.8 ps, above the 400 ps
that the range budget asks for.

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

The model's settling error compares the model with the transistor loop on
the same 100 ps phase step at 500 MHz. For each loop e_n is the latency
minus the period at reference edge n from the step on, and e_final the mean
of the last ten values. The settling time constant tau (in reference
cycles) is the least-squares slope of ln|e_n - e_final| = a - n/tau over the
cycles where |e_n - e_final| exceeds 10 % of the step. The figure is
settling_error_pct = 100 |tau_model - tau_transistor| / tau_transistor. The
model starts in RELEASE on the tap and code of the transistor run, settles
at full current and takes the same step. lock_cycles counts reference cycles
from the release of reset to the declared lock, so it includes SETUP,
DETECT and VERIFY. lock_cycles_from_startb counts from the rise of startb.

The model's figures at each corner are given in the table below, from the
same runs as the range table.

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
     - 234 (81)
     - 218 (97)
     - 186 (97)
   * - Bandwidth, least and greatest (% of fref)
     - 3.29 / 4.21
     - 3.88 / 6.86
     - 5.26 / 12.31

Every cold start and every step locks at one period at each corner. At
ff_n40C_1v89 the bandwidth reaches 12.3 % on tap 10 at 255 MHz, above the
10 % limit.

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
the net charge is below 0.1 fC (about 0.8 ps), within six trials. A step
keeps the previous slope when its last two trials lie within 5 ps, where
the simulator's noise (up to 0.06 fC) would spoil a new one. The figure is
the skew of the last trial less its residual charge over the slope, and a
search that does not converge fails the run. The receivers' own mismatch
is not part of the figure, because the skew is taken after them. At the
nominal point the second reference period reads 0.9 ps off a run of 16
periods, because the pump's trim loop settles for about two periods after
the first edge, so the third period is used. Each run is one mismatch
sample.

The figures of one nominal run and of the 20 fixed-seed mismatch samples
of the static_phase_error_mismatch row, from `signoff sim
signoff/colvane.toml pfd_cp --corner tt_027C_1v80` with `--samples 0` and
`--samples 20` on the schematics of commit 40b6010, are given in the table
below. A
negative offset means that fb leads ref at zero charge.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure
     - Nominal
     - 20 samples
   * - Offset at zero charge, range (ps)
     - -17.0
     - -40.4 to +0.1
   * - Offset, mean and standard deviation (ps)
     - -17.0
     - -15.7 and 11.7
   * - static_phase_error_ps, worst (limit 100)
     - 17.0
     - 40.4 (sample 18)
   * - Pump gain, slope of the net charge (uA)
     - 120.0
     - 96.4 to 143.7

A run of the bench takes about 12 CPU-seconds, most of it in three
transients of 5.1 ns each.
