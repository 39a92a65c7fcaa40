.. ===========================================================================
.. datasheet.rst   Colvane datasheet
.. ===========================================================================

=================
Colvane datasheet
=================

1. Description and block diagram
================================

Colvane is a delay-locked loop for SKY130 at 1.8 V that delays the fabric root
clock of a router cluster (250 to 500 MHz) by exactly one reference period to
the cluster's spine. Before each lock the edge detector finds the taps of a
ten-cell line that lie within one period at minimum delay, the logic searches
for the largest tap whose whole path to the spine fits with a guard, and the
start gate makes the first pulse of the phase detector a DOWN pulse, so the
delay can only grow towards one period. Audits of the same latches keep
checking the lock, and rail detectors on the control voltage restart the
sequence after a frequency step or a reference stop. While the low rail
detector is asserted the phase detector is held in reset. The trip lies
above the line's swing limit at 250 MHz, but at 500 MHz at every corner,
and at 375 MHz at tt and ss, the edges die above it (section 6). The pump
runs at a quarter of its current through acquisition, leaves that soft mode
after the second good audit and declares lock only on four good audits at
full current, so the handover never moves the latency after locked rises.
The control logic runs on the reference divided by eight and has a register
port of its own.

Colvane ports the phase-selection, start-controlled DLL of "A Wide-Range
Delay-Locked Loop With a Fixed Latency of One Clock Cycle" (sections III and
IV) to SKY130, and the Colvane port note records each change and its reason.
The blocks and their connections are shown below.

::

   ref_in ─► in_buffer (ref) ─┬─► line_input ─► delay_cell x10 + dummy ─► tap_convert x10 ─┬─► tap_mux ─► out_buffer ─► spine_out
                              │                 ▲ vctrl, vbp, vtop (replica_bias)          │                              │ spine 200 fF
                              │                                                            └─► edge_detect ─► d1..d10,    │
                              └─► start_gate ─► pfd ─► charge_pump ─► vctrl ◄─ loop_cap         d_verify, d_audit          │
                                      ▲ fb                                                                                │
                                      └──────────── in_buffer (fb) ◄─ spine_fb ◄──────────────────────────────────────────┘
   ref_in ─► in_buffer (aux) ─► ref_aux ─► div8 ─► clk_div8 (logic); ref_aux also times the edge_detect window

The analog macro (circuits/colvane.sp) contains every block of the
diagram except the logic, which is SystemVerilog in rtl/ (doc/logic.rst). The
delay line with its replica bias is drawn in Magic and extracted, and every
other block is a hand-written schematic of the kit's transistors.

2. Pins
=======

The analog macro is the subcircuit colvane of circuits/colvane.sp. Its
pins are listed in the table below in the order of the subcircuit, with the
direction seen from the macro.

.. list-table::
   :header-rows: 1
   :widths: 16 9 8 67

   * - Pin
     - Dir
     - Width
     - Description
   * - ref_in
     - in
     - 1
     - Fabric root clock, 250 to 500 MHz, into the ref and aux receivers
   * - spine_out
     - out
     - 1
     - Spine driver (out_buffer), 200 fF of spine
   * - spine_fb
     - in
     - 1
     - Spine, fed back into the fb receiver. The latency of one period is
       measured from ref_in to this pin.
   * - setupb
     - in
     - 1
     - Low: the pump pulls vctrl to vtop
   * - startb
     - in
     - 1
     - Low: the PFD is held in reset
   * - soft
     - in
     - 1
     - High: quarter pump current
   * - arm
     - in
     - 1
     - High: the edge detector is armed for one window
   * - sel3 to sel10
     - in
     - 8
     - One-hot tap select of the mux and the spine latches
   * - cap2 to cap0
     - in
     - 3
     - Loop capacitor code
   * - clk_div8
     - out
     - 1
     - Reference divided by eight (div8), the clock of the logic
   * - d1 to d10
     - out
     - 10
     - Window latches of the edge detector
   * - d_verify
     - out
     - 1
     - Verify spine latch
   * - d_audit
     - out
     - 1
     - Audit spine latch
   * - rail_hi
     - out
     - 1
     - vctrl above the rail_hi threshold
   * - rail_lo
     - out
     - 1
     - vctrl below the rail_lo threshold
   * - vdd
     - supply
     - 1
     - 1.8 V supply
   * - vss
     - supply
     - 1
     - Ground

The logic (colvane_logic) takes every macro pin from setupb to rail_lo
under the same name, with sel, cap and d as buses (sel[10:3], cap[2:0] and
d[10:1]). Its other pins are those of the IP towards the system, and they are
listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 20 9 8 63

   * - Pin
     - Dir
     - Width
     - Description
   * - rst_n
     - in
     - 1
     - Asynchronous reset of the logic, low active
   * - locked
     - out
     - 1
     - Lock declared and held, low while the reference is stopped
   * - no_fit
     - out
     - 1
     - No tap fits (cleared by the next declared lock)
   * - state
     - out
     - 3
     - 0 SETUP, 1 DETECT, 2 VERIFY, 3 RELEASE, 4 LOCKED
   * - tap
     - out
     - 4
     - Selected tap (3 to 10)
   * - pclk
     - in
     - 1
     - Register port clock
   * - presetn
     - in
     - 1
     - Register port reset, low active
   * - psel, penable, pwrite
     - in
     - 1 each
     - APB control
   * - paddr
     - in
     - 5
     - Byte address, word aligned
   * - pwdata
     - in
     - 32
     - Write data
   * - prdata
     - out
     - 32
     - Read data, zero outside a read
   * - pready
     - out
     - 1
     - Always 1
   * - pslverr
     - out
     - 1
     - 1 on an unmapped or unaligned address

3. Registers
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
rst_n. Resetting the register port alone after an odd number of restart
writes requests one more restart. The behaviour of locked and STATUS when the
reference stops is given in section 7.

4. Operating conditions
=======================

The operating conditions of the specification are given in the table
below.

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 16 16

   * - Quantity
     - Min
     - Typ
     - Max
     - Unit
   * - Supply (vdd)
     - 1.71
     - 1.80
     - 1.89
     - V
   * - Temperature
     - -40
     - 27
     - 125
     - C
   * - Reference frequency (ref_in)
     - 250
     -
     - 500
     - MHz
   * - Spine load on spine_out
     -
     - 200
     -
     - fF
   * - Register port clock (pclk)
     - 62.5
     -
     - about 400
     - MHz

pclk must lie in that range for the bound on locked after a reference stop
(section 7), and a running reference slower than about 57 MHz reads as
stopped. At ss_125C_1v71 a reference of 467 or 500 MHz with a duty cycle of
40 or 60 % raises no_fit in the model, because the line is beyond t_slow in
the narrow half period (signoff/pending, review-R1-duty).

Sign-off runs the three corners in the table below, each a combination of
process, supply and temperature, and with the kit's resistor and capacitor
corners listed beside it.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 20 24

   * - Corner
     - Process
     - vdd (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt_027C_1v80
     - tt
     - 1.80
     - 27
     - typical
   * - ss_125C_1v71
     - ss
     - 1.71
     - 125
     - high
   * - ff_n40C_1v89
     - ff
     - 1.89
     - -40
     - low

5. Results at every corner
==========================

The table below gives every locked row of the specification and the
project's own rows, each with its limit, its figure at each corner, the run
that made the figure and whether the figure comes from the model, the
schematic or the extracted layout. The loop rows, random jitter and
lock_error_max come from the whole run of commit 3fe56e7 (`signoff run
signoff/colvane.toml` from .ci/run on a clean clone with an empty HOME,
8 cores). The whole run of commit e852c68 (.ci/run the same way, 35.7
minutes) printed the same figure for every one of those rows, and made the
flow rows' figures. Its bench loop makes two runs at each corner (section 19). The
settling run has the line, its converters and div8 behavioural and fitted to
the corner's characterisation of the extracted line, and the transistor run
holds the whole macro with the extracted line on the supply network. No
figure of that run is recorded for the other rows, which come from the
.ci/run of commit daaee7c on a clean clone (`signoff run
signoff/colvane_line.toml` and `signoff run signoff/colvane.toml`) or from
the single `signoff sim` runs named in the table. The model rows take the
corner's characterisation of the extracted line with the schematics of every
other block.

.. list-table::
   :header-rows: 1
   :widths: 19 10 9 9 9 16 14 14

   * - Row (unit)
     - Limit
     - tt_027C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
     - Run
     - Source
     - Status
   * - line_slow_end (ps)
     - at least 400
     - 489.4
     - 552.0
     - 410.3
     - daaee7c, line configuration
     - extracted line
     - met
   * - lock_tt_transistors (locked)
     - 1 at tt
     - 1
     - 1
     - 1
     - both runs of 3fe56e7
     - behavioural line fitted to the extracted line (settling run), extracted line (transistor run), schematic blocks
     - met
   * - lock_transistors (locked)
     - 1
     - 1
     - 1
     - 1
     - both runs of 3fe56e7
     - behavioural line fitted to the extracted line (settling run), extracted line (transistor run), schematic blocks
     - met
   * - one_period_transistors (periods)
     - 1
     - 1
     - 1
     - 1
     - 3fe56e7, transistor run
     - extracted line, schematic blocks
     - met
   * - static_phase_error (ps)
     - at most 60
     - 3.588
     - 8.573
     - 4.289
     - 3fe56e7, transistor run
     - extracted line, schematic blocks
     - met at 500 MHz; fails at 250 MHz at ff_n40C_1v89, where the spine settles 97 to 100 ps ahead (signoff/pending, loop_250_ff)
   * - static_phase_error_mismatch (ps, 20 samples)
     - at most 100
     - 18.3
     - not measured
     - not measured
     - daaee7c, bench pfd_cp
     - schematic
     - met
   * - lock_range_model (false locks)
     - 0
     - 0
     - 0
     - 0
     - daaee7c, bench model
     - model
     - met
   * - relock_steps_model (failures)
     - 0
     - 0
     - 31
     - 0
     - daaee7c, bench model
     - model
     - not met at ss (signoff/pending, relock_steps_model and R28)
   * - lock_time (cycles from reset)
     - at most 500
     - 250
     - 266
     - 250
     - daaee7c, bench model
     - model
     - met
   * - bandwidth_low (% of fref)
     - at least 2.5
     - 4.24
     - 4.92
     - 2.67
     - daaee7c, bench model
     - model
     - met
   * - bandwidth_high (% of fref)
     - at most 10
     - 5.74
     - 6.03
     - 4.63
     - daaee7c, bench model
     - model
     - met
   * - random_jitter (ps rms)
     - at most 4 at tt
     - 0.996
     - not measured
     - not measured
     - 3fe56e7, bench jitter
     - estimate, extracted line
     - met
   * - random_jitter_stretch (ps rms)
     - at most 2.5 at tt, stretch
     - 0.996
     - not measured
     - not measured
     - 3fe56e7, bench jitter
     - estimate, extracted line
     - met
   * - deterministic_jitter (ps pp)
     - at most 8 at ss
     - 1.550
     - 1.951
     - 1.667
     - 3fe56e7, transistor run
     - extracted line, schematic blocks, supply network
     - met
   * - power (mW, board source)
     - at most 8 at tt
     - 7.802
     - 5.975
     - 9.105
     - 3fe56e7, transistor run
     - extracted line, schematic blocks, supply network
     - met
   * - model_agreement (%)
     - at most 20
     - 1.78
     - 41.52
     - 37.93
     - 3fe56e7, transistor run and the model
     - model against the extracted line
     - met at tt, not met at ss and ff (signoff/pending, model_agreement)
   * - supply_ripple_stretch (ps pp)
     - at most 15 at tt, stretch
     - 17.141 (mux without enable registers), 25.322 (retimed mux)
     - not measured
     - not measured
     - `signoff sim` of bench ripple (17.141), stopped .ci/run of fd9a4d1 (25.322)
     - extracted line, schematic blocks
     - not met, gates nothing (signoff/pending, ripple-stretch)
   * - logic_bench (failures)
     - 0
     - 0
     - not measured
     - not measured
     - daaee7c, bench logic
     - logic on the model
     - met
   * - logic_no_fit (flagged)
     - 1
     - 1
     - not measured
     - not measured
     - daaee7c, bench logic
     - logic on the model
     - met
   * - logic_reset (unknown outputs)
     - 0
     - 0
     - not measured
     - not measured
     - daaee7c, bench logic
     - Icarus
     - met
   * - flow_slack_slow (ns)
     - at least 0
     - 0.5885
     - not applicable
     - not applicable
     - e852c68, bench flow (whole run)
     - routed logic, sky130hd cells
     - met
   * - flow_slack_fast (ns)
     - at least 0
     - 0.1827
     - not applicable
     - not applicable
     - e852c68, bench flow (whole run)
     - routed logic, sky130hd cells
     - met
   * - flow_violations
     - 0
     - 0
     - not applicable
     - not applicable
     - e852c68, bench flow (whole run)
     - routed logic, sky130hd cells
     - met
   * - rail_hi_release_above_vtop (mV), project row
     - at least 30
     - 71.8
     - 68.4
     - 75.5
     - daaee7c, bench rail_detect
     - schematic
     - met
   * - rail_hi_release_above_vtop_mismatch (mV, six samples), project row
     - at least 30
     - 68.29
     - not measured
     - not measured
     - daaee7c, bench rail_detect
     - schematic
     - met
   * - lock_error_max (ps), project row
     - at most 60
     - 11.40
     - 20.82
     - 6.02
     - 3fe56e7, settling run
     - behavioural line fitted to the extracted line, schematic blocks
     - met
   * - pump_memory (%), project row
     - at most 5
     - 4.79
     - 1.31
     - 1.67
     - daaee7c, bench pump_memory
     - schematic
     - met
   * - spine_min_pulse (periods), project row
     - at least 0.4 at ss and ff
     - not measured
     - 0.4225
     - 0.4715
     - `signoff sim` of bench spine_glitch on the mux of 71c4cc5
     - schematic mux on the extracted line
     - met
   * - spine_extra_edges (edges), project row
     - 0 at ss and ff
     - not measured
     - 0
     - 0
     - `signoff sim` of bench spine_glitch on the mux of 71c4cc5
     - schematic mux on the extracted line
     - met

A row with a corner in its limit is held at that corner alone, and the
figures at the other corners are given where the bench measured them. The
logic rows run on no corner and are listed under tt_027C_1v80, as the limits
list them. lock_time is held to lock_cycles, which counts reference cycles
from the release of reset and so includes SETUP, DETECT and VERIFY
(section 11). The flow rows are the worst of setup and hold slack at each of
the flow's two Liberty corners, with a 5 % derate (section 20). Every row that is not met or has no figure
stands on signoff/pending with its reason. No figure of the ripple bench is
recorded from the whole run of 3fe56e7 (section 18).

6. Range
========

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
delay_line bench (section 14).

doc/plots/tuning_curve.png gives the delay of each tap against vctrl at the
three corners from the delay_line bench on the extracted line (`signoff sim
signoff/colvane.toml delay_line --corner C` on commit 86e2c65, `make plots`).
The cell delay at vtop is 163, 251 and 104 ps at tt, ss and ff. At ss the
bench holds full-swing edges at 500 MHz on three points only, down to the
swing limit.

7. Lock and relock behaviour
============================

Each lock follows the sequence of doc/logic.rst, section 3, counted in
clk_div8 cycles of eight reference cycles. SETUP (four cycles, five after
reset) pulls vctrl to vtop and holds the PFD in reset. DETECT (three cycles)
arms the edge detector and takes the last tap k captured in sequence. VERIFY
(three cycles a try) starts at max(3, k - VERIFY_OFFSET) and ends on the
largest tap whose guarded spine latch accepts the whole path to the spine.
RELEASE lets the PFD go with its UP side held, so the first pulse is a DOWN
pulse and the delay can only grow towards one period. The pump runs at
quarter current until the second good audit in a row, and lock is declared on
the fourth good audit in a row at full current, at the earliest twelve cycles
(96 reference cycles) into RELEASE.

The lock-time budget of the Colvane architecture, section 4, is 312
reference cycles (reset 2, SETUP 4, DETECT 3, VERIFY 16, acquisition 6 and
qualification 8 clk_div8 cycles), against the 500 cycles of lock_time. The
model's worst cold start over the 250 to 500 MHz grid is the lock_time row
of section 5, and section 11 gives the count from the rise of startb. On
transistors at 500 MHz the settling run of the whole run of 3fe56e7 declared
lock 192.0 ns after release at every corner, the earliest lock the logic can
declare, and the main job on 71c4cc5 declared it 192 ns after release at
every corner (section 19). The slowest relock of `colvane-model sweep` at
each corner is given in doc/logic.rst, section 5. In the model bench of
daaee7c every frequency step of the grid relocks at one period at tt and ff,
while at ss the steps down from tap 4 end with the line's edges dying
(section 6).

doc/plots/lock_map.png gives the model's cold start from reset every 1 MHz
from 250 to 500 MHz at each corner, with the tap that the logic chose and
the lock cycles (`colvane-model map` on the characterisation of commit
dc91ec2 at each corner, on the extracted line and the schematics of every
other block, `make plots`). The tap falls from 10 to 7 at tt and from 10 to
4 at ss, and stays at 10 at ff, and the slowest lock takes 282, 306 and 258
cycles. doc/plots/lock_transient.png shows an acquisition on transistors at
tt with the soft mode, the ringing when the pump leaves it and the response
to a phase step. It comes from the loop bench of a whole `signoff run` at
commit 505c5e4, on the schematics of every block, in which fixed times
played the logic, and `make plots` draws it again from the tt acquisition
or settling run when one is present.

From SETUP to lock the spine carries the reference clock through the
selected tap, delayed by the line at its current vctrl. Its period is the
reference's, and its phase moves as the line is preset to vtop in SETUP and
as the loop acquires. Tap changes break before they make on each tap's low
phase (section 16). At each tap change (reset, restart, release entry and
every VERIFY try) the spine stays low for one to three periods. It never
carries a pulse shorter than 0.4 T or an extra edge. Its latency is one
period only once locked rises, and the cluster must not rely on it before
then. The legs' registers come out of power-up in any state, so the spine
is defined from the first falling edge of each tap after the reference
starts.

In RELEASE and LOCKED an audit that finds the selected tap uncaptured (the
latency has grown to two periods), either rail held for two clk_div8 cycles
outside the first 8 cycles after entry, and a reference stop are each a loss
of lock. Each adds one to the loss-of-lock count in STATUS and restarts the
sequence from SETUP (doc/logic.rst, section 6). When the reference stops, the
locked pin and STATUS.locked fall within 11 pclk cycles of the last clk_div8
edge (110 ns at a 100 MHz pclk), and rise again only at the next declared
lock, because the sequencer restarts from SETUP when clk_div8 returns
(doc/logic.rst, section 7). no_fit is raised when VERIFY rejects tap 3 or when
the same tap rails low on two restarts in a row with no lock between. It
clears at the next declared lock, and the sequencer keeps retrying while it
is raised.

Under locked_entry a loss of lock enters LOCKED again with locked high while
the loop pulls in from vtop at full current (up to 128 reference cycles in
the logic bench), so that entry serves locked starts only (signoff/pending,
locked-entry-relock).

8. Jitter by source
===================

The random jitter is an estimate from device noise and simulated
sensitivities (section 17). The estimate of each source at tt_027C_1v80 and
500 MHz is given in the table below beside the random jitter budget of the
Colvane architecture, section 4. It comes from `signoff sim
signoff/colvane.toml jitter --corner tt_027C_1v80` on the extracted line,
made before the whole run of 3fe56e7, whose jitter bench gave 0.996 ps rms
(section 5).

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

The feedback receiver, the start gate and the PFD were not kicked, so they
have no row (doc/notes/jitter-estimate.md).

The deterministic jitter is the peak-to-peak latency at the spine over a
locked, noiseless run. The architecture's budget gives 3 ps to the divider
and logic, 3 ps to the audits' kickback and 2 ps to ripple, against 8 ps pp
at ss. The dj_sources bench starts the loop locked at ss (tap 4, code 1,
vctrl 50 mV above lock, release_entry) and removes one source in each run,
so each figure is what remains without that source. Its figures at ss are
given in the table below (doc/notes/loop-supply-network.md names each run's
folder). The audits' supply current through the network is the largest
source, and the latency repeats with the audits' 16-cycle pattern.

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

The latency's response to ripple on each supply path is given in
section 18.

9. Power by block
=================

power_mw of the transistor run is the supply power of the locked loop at
500 MHz with 200 fF of spine. It is read at the board source, so it includes
the supply network's own loss (section 15). The logic runs in the
co-simulation, outside the macro's supply, so power_mw holds none of it. The
table below sets the power budget of the Colvane architecture, section 4,
beside the figures measured on each block. Where a block has no measurement
of its own, the table says so.

.. list-table::
   :header-rows: 1
   :widths: 30 14 26 30

   * - Block
     - Budget at tt (mW)
     - Figure (mW)
     - Source
   * - delay_line (line_input, ten cells, the dummy and the replica bias)
     - 3.6
     - 3.51 at tt, 2.18 at ss, 5.57 at ff
     - delay_line bench on the extracted line, line configuration of the .ci/run of daaee7c
   * - tap_convert, ten
     - 1.2
     - 1.76 at tt
     - schematic, biased from vbp (signoff/pending, budget-converter-power)
   * - out_buffer
     - 0.8
     - not measured
     -
   * - in_buffer, three
     - 0.5
     - 0.6 at tt
     - schematic (doc/notes/clockpath-receiver-load.md)
   * - edge_detect, tap_mux, start_gate, pfd and charge_pump
     - 0.5
     - 0.17 for edge_detect with arm low, the others not measured
     - schematic (signoff/pending, budget-edge-idle-power)
   * - div8
     - 0.2
     - not measured
     -
   * - Logic
     - 0.3
     - not measured
     -
   * - Whole loop
     - 7.1 (limit 8)
     - 7.802 at tt, 5.975 at ss, 9.105 at ff
     - transistor run of the whole run of 3fe56e7, at the board source

The ten converters exceed their share of the budget, and so do the three
receivers. The power row is held at tt alone, and at ff the loop draws
9.105 mW.

10. Comparison with the original design
=======================================

The table below sets the main figures of Colvane beside the performance
summary of the design it ports, "A Wide-Range Delay-Locked Loop With a Fixed
Latency of One Clock Cycle" (Table I), and, as context, the summary of
"Programmable Clock Multiplication Using Delay Locked Loop" (Table 2). The
original design's figures are measured on its chip, except its lock time,
which is simulated. The second design's figures are simulated, and so are
Colvane's, with the runs of section 5.

.. list-table::
   :header-rows: 1
   :widths: 16 30 28 26

   * - Figure
     - Colvane
     - Original design (Table I)
     - Programmable clock multiplier (Table 2)
   * - Process
     - SKY130
     - 0.35 um CMOS
     - 180 nm CMOS
   * - Supply
     - 1.8 V (1.71 to 1.89 V)
     - 3.3 V
     - 1.8 V
   * - Frequency range
     - 250 to 500 MHz
     - 6 to 130 MHz
     - 170 to 252 MHz
   * - Latency
     - one period (transistors at 500 MHz at every corner, the model from 250 to 500 MHz)
     - one clock cycle (section V)
     - one reference period (section III)
   * - Lock time
     - 266 reference cycles from reset, worst (model, ss)
     - about 1130 cycles (simulated)
     - under 300 ns at 200 MHz
   * - RMS jitter
     - 0.996 ps at 500 MHz, tt, 10 kHz to 250 MHz (estimate)
     - 3.297 ps at 130 MHz, 24.77 ps at 6 MHz
     - not given
   * - Peak-to-peak jitter
     - 1.951 ps at ss, deterministic only (noiseless run)
     - 24.3 ps at 130 MHz, 210 ps at 6 MHz
     - not given
   * - Static phase error
     - 8.573 ps worst at 500 MHz (ss); 97 to 100 ps at 250 MHz at ff, failing the
       60 ps limit; 18.3 ps worst of 20 mismatch samples (tt)
     - not given
     - 2 ps at 200 MHz
   * - Power
     - 7.802 mW at 500 MHz, tt
     - 132 mW at 130 MHz
     - 7.99 mW at 200 MHz
   * - Active area
     - not measured (only the delay line is drawn, 8932 um2)
     - 880 x 515 um without pads
     - not given

Colvane's random jitter is an estimate from device noise, and its
peak-to-peak figure is the latency spread of a noiseless run, so neither is
a measurement of the kind in Table I. The second design's power is its average
with a 200 MHz reference and a multiplication factor of one.

11. Model
=========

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
the settling figure S = sum over n = 1..30 of \|r_n\| / P is the time
constant in cycles of a first-order loop. settling_error_pct is
100 \|S_model - S_transistor\| / S_transistor. The loop bench steps the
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

12. Static phase error
======================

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

13. Charge pump
===============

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

14. Layout of the delay line
============================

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

"Above" means that every point of the sweep carried full swing at 500 MHz.
The power of the line is given in section 9.

15. Supply network of the loop bench
====================================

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
ff on the extracted line, against 8 ps at ss. The sources of that spread at
ss are given in section 8.

16. Spine through tap changes
=============================

Each tap_mux leg takes its select through its own enable register, a static
flip-flop clocked on the falling edge of the leg's tap, and a leg can turn on
only while no leg is on. A tap change therefore drops the old leg at the
start of its tap's low phase and brings in the new one at the start of its
own low phase after that, so every high pulse on the spine is a whole tap
pulse and every low gap is at least a tap's low time. The change reaches the
spine within 2.73 periods of sel, and the sequencer arms each VERIFY try one
clk_div8 cycle after it sets the tap.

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
at ff_n40C_1v89 takes 41 % more transient CPU time with them (99.1 against
70.4 s, doc/notes/spine-tap-change.md, section 6).

17. Random jitter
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
`make phase-noise-plot`) shows the phase noise by source. The estimate of each
source and the run that made it are given in section 8.

The bias points are the path's input held low and held high, with the larger
spectrum taken at each frequency.

18. Supply ripple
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
made with benches/ripple.sh on the same netlist (signoff sim out folders
under build/, not kept).

With the retimed mux and the spine load on the die's ground the same bench
read 25.322 ps pp with the whole board supply rippled, in the stopped .ci/run
of fd9a4d1 (signoff/pending, ripple-stretch).

19. Closed loop on transistors
==============================

The loop is signed off in two runs at 500 MHz at every corner (bench loop),
because the whole transistor acquisition takes over an hour a corner.

The settling run starts from reset with the tap and code that DETECT and
VERIFY chose on transistors in the same bench written as presets, so that
the logic goes from its SETUP cycles straight to RELEASE (release_entry),
and runs soft mode and the handover to a declared lock, and on for 20
reference cycles. vctrl starts where SETUP holds it, at vtop, as after a
search. The search itself runs on transistors (the DETECT and VERIFY runs
of the bench) and, with the whole sequence, in the main job below. An
earlier form of the run also went through DETECT and VERIFY on the fitted
line, which took 178 ns of its 410 and made the whole run miss CI's time
(review item R40). The line, its ten tap converters and div8 are behavioural
in it. They are fitted in the same bench to the corner's characterisation
(each cell's delay against vctrl with vbp's lag, the swing limit t_slow at
which an edge dies) and to transistor runs of the line, the converters and
the divider at three vctrl points. The replica bias stays the drawn one, and
the cells' load on vctrl and vbp is measured in the same bench. Every other
block is transistors, on the supply network of section 15, with the logic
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
from .ci/run on a clean clone with an empty HOME, 8 cores, bench loop, with the
schematic blocks and the extracted line) are given in the table below. Each
row names its run. locked is 1 where the settling run declared and held lock
and the transistor run held it at one period with a first correction of the
right sign, and it was 1 at every corner. settled is printed beside it.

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

20. Control logic implementation
================================

The control logic is routed by the stock OpenROAD flow on the sky130hd
standard cells (flow/run.sh, bench flow, `make flow`), with clk_div8 at
62.5 MHz and pclk at 100 MHz, asynchronous to each other, and a 5 % derate.
The flow's slow corner is ss at -40 C and 1.60 V and its fast corner ff at
-40 C and 1.95 V, which bound the macro's 1.71 to 1.89 V supply and -40 to
125 C. The crossings between the two clocks are declared as asynchronous
clock groups and pass through the synchronisers of doc/logic.rst, so they
carry no timing bound of their own. The longest crossing path at the slow
corner is 2.15 ns, and 3.80 ns for the reset into the pclk side. The flow's
own LVS (`make lvs`) is not run, because its deck cannot read a resistor of
the cells' CDL as installed.

The routed block from `signoff sim signoff/colvane.toml flow` on commit
b613d5f is summarised in the table below. The whole run of commit e852c68
gave the same slacks and violations.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Quantity
     - Value
   * - Cells, taps excluded
     - 1045
   * - Cell area, taps included
     - 13 596 um2
   * - Block size
     - 169.85 um x 169.85 um
   * - Worst slack at the slow corner (setup, hold)
     - 1.647 ns, 0.589 ns
   * - Worst slack at the fast corner (setup, hold)
     - 4.718 ns, 0.183 ns
   * - Routing and antenna violations
     - 0
   * - Flow run time on two cores
     - 6 minutes of wall time and 9 CPU-minutes alone, 10.9 minutes in the
       whole run of e852c68

The routed netlist passes the logic's sequence smoke test in gate-level
simulation with the kit's cell models (`make flow-gate-sim`, 275 checks, no
miss; doc/notes/flow-gate-level.md). The reset test is held on the RTL,
because in a gate-level run the unknown inputs of the first clk_div8 cycles
reach the loss-of-lock count, which keeps an unknown value until the next
reset. doc/plots/flow_layout.png (`make flow-plot`) shows the routed block.

21. Corner crossings
====================

Beside the three sign-off corners, each block's shortest bench and the loop
at 500 MHz were run once outside CI at four crossings of the specification's
ranges: ss devices at -40 C and 1.71 V, ff devices at 125 C and 1.71 V, ff
devices at -40 C and 1.89 V with res and cap high, and ss devices at 125 C
and 1.71 V with res and cap low (`make crossings` on the tree of commit
015c7ef, doc/crossings.rst). The results that differ from the sign-off
corners are listed in the table below. Each stands on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Crossing
     - Result
   * - ss_n40C_1v71
     - The loop bench stops in its characterisation on a negative pump
       current (-0.94 uA). edge_detect's audit latch never fires (t_ga
       317.5 ps against the bench's 300 ps lead). One rail_detect mismatch
       sample chatters on rail_lo.
   * - ff_125C_1v71
     - line_slow_end is 375.112 ps on the extracted line, against at least
       400 ps. Every loop row is met (static phase error 16.066 ps,
       lock_error_max 23.46 ps).
   * - ff_n40C_1v89_rc_high
     - The settling run restarts on rail_hi after its first release and
       declares no lock. The transistor run holds lock at one period
       (4.287 ps).
   * - ss_125C_1v71_rc_low
     - model_agreement is 49.84 %, against at most 20. Every other loop row
       is met (static phase error 9.387 ps, lock_error_max 27.07 ps).

The in_buffer and out_buffer benches also fail at ss_125C_1v71 and
ff_n40C_1v89, because they tie every tap but one low, so the mux's enable
registers of those taps never clock and keep the state of the operating
point.
