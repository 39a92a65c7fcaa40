.. ===========================================================================
.. crossings.rst   Block benches and loop at the range crossings
.. ===========================================================================

===========================
Colvane corner crossings
===========================

1. Crossings
============

Colvane is signed off at tt_027C_1v80, ss_125C_1v71 with res and cap high, and
ff_n40C_1v89 with res and cap low. The specification's ranges (1.71 to 1.89 V,
-40 to 125 C, and the kit's res and cap corners) also allow the crossings in
the table below, at which each block's shortest bench and the loop at 500 MHz
were run once, outside CI.

.. list-table::
   :header-rows: 1
   :widths: 34 14 12 12 14 14

   * - Crossing
     - Devices
     - VDD (V)
     - Temp (C)
     - Res
     - Cap
   * - ss_n40C_1v71
     - ss
     - 1.71
     - -40
     - high
     - high
   * - ff_125C_1v71
     - ff
     - 1.71
     - 125
     - low
     - low
   * - ff_n40C_1v89_rc_high
     - ff
     - 1.89
     - -40
     - high
     - high
   * - ss_125C_1v71_rc_low
     - ss
     - 1.71
     - 125
     - low
     - low

The crossings are [[corner]] entries in crossings/crossings.toml, which includes
signoff/colvane.toml, and in crossings/crossings_line.toml, which includes the
drawn line's configuration. The line's configuration holds line_slow_end, the
only row on the delay_line bench, so the bench is run through both. signoff
accepted both files (`signoff validate`) and simulated every crossing with the
kit's corner files for its devices, res and cap, its supply and its
temperature.

2. Runs
=======

`make crossings` runs scripts/crossings.sh. For each crossing it runs

.. code-block:: sh

   signoff sim crossings/crossings.toml BENCH --corner CORNER --out build/crossings/CORNER/BENCH
   signoff sim crossings/crossings_line.toml delay_line --corner CORNER --out build/crossings/CORNER/line/delay_line

for BENCH in loop and in the fifteen block benches: delay_line, in_buffer,
line_input, tap_convert, tap_mux, out_buffer, start_gate, pfd, charge_pump,
loop_cap, edge_detect, div8, rail_detect, replica_bias and delay_cell. Each of
these is the shortest bench of its block (the longer pump_memory, pfd_cp,
line_vctrl_step, line_step, first_down and ref_stop benches were not run). The
four loops start first, at nice 5, and the block benches follow beside them a
few at a time. Each run's output is kept as build/crossings/CORNER/BENCH.log.

The results below come from one run of the target on 015c7ef with these three
files added, 58 minutes wall on eight cores, with one to four block benches
beside the loops. The four runs of crossings/crossings_line.toml were made beside
it with the same command lines, one after the other, because the script took
them in during that run.

signoff names the netlists of every run. The delay_line bench runs on the
extracted line (capacitance only) in both configurations, and its rail_detect
and tap_convert are schematics (signoff prints "Extracted netlists" in the
line's configuration, where those two come from the circuit files that the
deck includes). The loop runs the macro with the extracted line and every other block
from its schematic, and signoff prints its rows as met "on the schematic".
Every other block bench runs on schematics. The replica_bias and delay_cell
cells are not in the library list, so their benches read the circuit files
that their decks include (signoff prints "Configured netlists" for
replica_bias).

3. Block benches
================

A block bench has no row in signoff/colvane.toml except rail_detect's, so
signoff judges most of them only by whether the deck ran and held its own
checks. The table below gives that result at each crossing, where ran means
exit status 0 and stopped means that a measure failed or a self-check did not
hold.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Bench
     - ss_n40C_1v71
     - ff_125C_1v71
     - ff_n40C_1v89_rc_high
     - ss_125C_1v71_rc_low
   * - delay_line
     - ran
     - ran
     - ran
     - ran
   * - in_buffer
     - ran
     - ran
     - stopped
     - ran
   * - line_input
     - ran
     - ran
     - ran
     - ran
   * - tap_convert
     - ran
     - ran
     - ran
     - ran
   * - tap_mux
     - ran
     - ran
     - ran
     - ran
   * - out_buffer
     - ran
     - ran
     - stopped
     - ran
   * - start_gate
     - ran
     - ran
     - ran
     - ran
   * - pfd
     - ran
     - ran
     - ran
     - ran
   * - charge_pump
     - ran
     - ran
     - ran
     - ran
   * - loop_cap
     - ran
     - ran
     - ran
     - ran
   * - edge_detect
     - stopped
     - ran
     - ran
     - ran
   * - div8
     - ran
     - ran
     - ran
     - ran
   * - rail_detect
     - stopped (sample 6)
     - ran
     - ran
     - ran
   * - replica_bias
     - ran
     - ran
     - ran
     - ran
   * - delay_cell
     - ran
     - ran
     - ran
     - ran

At ff_n40C_1v89_rc_high the in_buffer and out_buffer benches find no edge on
mux_out, because every tap_mux enable comes out of the operating point high
and the seven grounded taps hold the output low. The same two benches stop the
same way at the signoff corners ss_125C_1v71 and ff_n40C_1v89 on this tree
(`signoff sim signoff/colvane.toml out_buffer in_buffer --corner CORNER`), and
run at tt_027C_1v80. CI does not run them, because no row uses them. At
ss_n40C_1v71 the edge detector's audit latch does not take the long run's
edge, with t_ga at 317.5 ps against the run's 300 ps lead of fb, and t_gv at
152.5 ps. rail_detect's nominal run holds its checks there, and its sixth
mismatch sample chatters on rail_lo under the 8 mV ripple sweep.

4. Rows of the block benches
============================

The rows that signoff holds on block benches gave the figures in the table
below. line_slow_end comes from the extracted line and the rail rows from the
schematic, as signoff prints them.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Row (limit)
     - ss_n40C_1v71
     - ff_125C_1v71
     - ff_n40C_1v89_rc_high
     - ss_125C_1v71_rc_low
   * - line_slow_end (at least 400 ps)
     - 640.436, met
     - 375.112, missed
     - 504.834, met
     - 443.603, met
   * - rail_hi_release_above_vtop (at least 30 mV)
     - 68.423, met
     - 68.701, met
     - 74.272, met
     - 69.139, met
   * - rail_hi_release_above_vtop_mismatch, worst of 6 (at least 30 mV)
     - not measured (sample 6 stopped)
     - 65.266, met
     - 70.711, met
     - 66.124, met

line_slow_end is missed at ff_125C_1v71, where the rail_lo trip sits at
910.9 mV and the cell delay 50 mV above it is 375.1 ps. A row that cannot be
measured is not met, so the mismatch row at ss_n40C_1v71 counts against the
crossing as well.

5. Loop at 500 MHz
==================

The loop bench runs the settling run (line, converters and div8 behavioural,
fitted at the crossing, from the logic's release_entry on the tap and code
that DETECT and VERIFY chose on transistors) and the transistor run (the whole
macro started in lock with the reference 100 ps late). The rows that signoff
printed are given in the table below. signoff also judges the power and
deterministic jitter rows at a crossing, although the specification sets
those limits at the typical and the slow corner only.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Row (limit)
     - ss_n40C_1v71
     - ff_125C_1v71
     - ff_n40C_1v89_rc_high
     - ss_125C_1v71_rc_low
   * - lock_tt_transistors (at least 1)
     - not measured
     - 1, met
     - not measured
     - 1, met
   * - lock_transistors (at least 1)
     - not measured
     - 1, met
     - not measured
     - 1, met
   * - one_period_transistors (1 period)
     - not measured
     - 1, met
     - not measured
     - 1, met
   * - static_phase_error (at most 60 ps)
     - not measured
     - 16.066, met
     - not measured
     - 9.387, met
   * - deterministic_jitter (at most 8 ps pp)
     - not measured
     - 1.516, met
     - not measured
     - 1.9, met
   * - power (at most 8 mW)
     - not measured
     - 7.154, met
     - not measured
     - 6.098, met
   * - model_agreement (at most 20 %)
     - not measured
     - 3.97, met
     - not measured
     - 49.84, missed
   * - lock_error_max (at most 60 ps)
     - not measured
     - 23.46, met
     - not measured
     - 27.07, met

At ss_n40C_1v71 the bench stopped in its characterisation after 6 minutes,
because the pump deck read I_dn as -0.94 uA at 723 mV, beyond the -0.5 uA that
it takes as zero. DETECT had captured taps 1 to 8. At ff_n40C_1v89_rc_high
the settling run declared no lock by its end at 402 ns, because the first
release drove vctrl to 1.83 V, above the rail_hi trip, and the logic restarted
at 178.4 ns. The bench then exited with an error and signoff took none of its
figures, although the transistor run had ended and printed them.

The figures that the bench printed at each crossing are given in the table
below (settling run first, then the transistor run and the agreement).
ff_n40C_1v89_rc_high's figures are those of its transistor run alone, and
signoff judged none of them.

.. list-table::
   :header-rows: 1
   :widths: 32 17 17 17 17

   * - Figure
     - ss_n40C_1v71
     - ff_125C_1v71
     - ff_n40C_1v89_rc_high
     - ss_125C_1v71_rc_low
   * - DETECT taps, VERIFY tap and code
     - 1 to 8, not ended
     - 1 to 10, tap 7, code 4
     - 1 to 10, tap 10, code 7
     - 1 to 7, tap 4, code 1
   * - locked_settling
     - none
     - 1
     - 0
     - 1
   * - lock_declared_ns
     - none
     - 224.0
     - none
     - 192.0
   * - settled
     - none
     - 1
     - none
     - 0
   * - handover_excursion_ps
     - none
     - -43.548
     - none
     - -29.750
   * - soft_error_ps
     - none
     - -48.368
     - none
     - -39.116
   * - lock_error_max_ps
     - none
     - 23.46
     - none
     - 27.07
   * - preset_vctrl_mv
     - none
     - 1232.22
     - 1270.57
     - 1265.05
   * - start_error_ps
     - none
     - -86.221
     - -86.265
     - -95.820
   * - locked_transistor
     - none
     - 1
     - 1
     - 1
   * - latency_ps
     - none
     - 1983.934
     - 2004.287
     - 1990.613
   * - latency_periods
     - none
     - 1
     - 1
     - 1
   * - static_phase_error_ps
     - none
     - 16.066
     - 4.287
     - 9.387
   * - largest_error_transistor_ps
     - none
     - 42.725
     - 36.919
     - 47.242
   * - dj_pp_ps
     - none
     - 1.516
     - 1.746
     - 1.900
   * - power_mw
     - none
     - 7.154
     - 8.972
     - 6.098
   * - window_vctrl_mv
     - none
     - 1248.9
     - 1275.7
     - 1276.4
   * - settling_transistor / settling_model (cycles)
     - none
     - 2.336 / 2.243
     - 2.653 / 3.051
     - 2.365 / 1.186
   * - passed_transistor_ps / passed_model_ps
     - none
     - 203.11 / 100.39
     - 129.39 / 104.86
     - 185.89 / 97.41
   * - settling_error_pct
     - none
     - 3.97
     - 15.02
     - 49.84

At ff_n40C_1v89_rc_high the locked loop draws 8.972 mW, above the 8 mW that
the specification sets at the typical corner. At ss_125C_1v71_rc_low the
transistor run settles about 11 ps from the model's lock point and passes
nearly twice the model's charge, as at ss_125C_1v71, and the settling run ends
with settled = 0 as it does there.

6. Run time of the loop
=======================

The loop's wall time is taken from its start to its log, and its CPU time is
the sum of the timing lines that the bench prints for its parts. The four
loops ran side by side at nice 5 beside the block benches and other work, on
eight cores.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Part (CPU-minutes)
     - ss_n40C_1v71
     - ff_125C_1v71
     - ff_n40C_1v89_rc_high
     - ss_125C_1v71_rc_low
   * - Characterisation
     - 3.6, stopped
     - 3.3
     - 5.0
     - 3.0
   * - DETECT and VERIFY
     - stopped
     - 8.7
     - 14.3
     - 8.6
   * - Settling fit
     - none
     - 3.5
     - 4.8
     - 4.2
   * - Settling run
     - none
     - 16.9
     - 33.8
     - 16.3
   * - Transistor run
     - none
     - 7.1
     - 9.9
     - 6.3
   * - Total CPU
     - 3.6
     - 39.5
     - 67.8
     - 38.4
   * - Wall
     - 6.1
     - 34.0
     - 55.1
     - 33.5

The CPU time of the DETECT and VERIFY decks that were stopped at
ss_n40C_1v71 is not in its total.

7. Misses and stops
===================

Every miss and stop found at the crossings is listed below. No circuit or
bench was changed for them, and each stands as an open item.

- ss_n40C_1v71, loop: the pump characterisation reads a negative I_dn and the
  bench gives no figure (note "Crossing ss_n40C_1v71: the loop bench stops in
  its pump characterisation").
- ss_n40C_1v71, edge_detect: the audit latch misses the long run's edge, and
  t_gv is 152.5 ps (note "Crossing ss_n40C_1v71: the edge detector's audit
  latch misses the long run").
- ss_n40C_1v71, rail_detect: mismatch sample 6 chatters under ripple, so
  rail_hi_release_above_vtop_mismatch is not measured (note "Crossing
  ss_n40C_1v71: one mismatch sample of rail_lo chatters under ripple").
- ff_125C_1v71, delay_line: line_slow_end missed at 375.112 ps (note
  "Crossing ff_125C_1v71: line_slow_end missed on the extracted line").
- ff_n40C_1v89_rc_high, in_buffer and out_buffer: every mux enable starts
  high, and the benches stop at ss_125C_1v71 and ff_n40C_1v89 too (note
  "Crossing ff_n40C_1v89_rc_high: every mux leg starts enabled in the receiver
  and driver benches").
- ff_n40C_1v89_rc_high, loop: the settling run declares no lock, and the
  bench gives no figure (note "Crossing ff_n40C_1v89_rc_high: the settling run
  declares no lock").
- ss_125C_1v71_rc_low, loop: model_agreement missed at 49.84 % (note
  "Crossing ss_125C_1v71_rc_low: model_agreement missed").
