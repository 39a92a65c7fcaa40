.. ===========================================================================
.. port_note.rst   Changes from the original design
.. ===========================================================================

==========================
Colvane port note
==========================

1. Design
=========

Colvane ports the phase-selection, start-controlled DLL of "A Wide-Range
Delay-Locked Loop With a Fixed Latency of One Clock Cycle" (Chang, Lin, Yang
and Liu, IEEE Journal of Solid-State Circuits, August 2002, sections III and
IV) from a 0.35 um, 3.3 V process to SKY130 at 1.8 V. The loop keeps the
original's idea: before the loop is released, an edge detector finds the tap
of a ten-cell line that lies within one period at minimum delay, the
multiplexer selects it, the loop capacitor is switched to suit it, and the
start circuit makes the first phase-detector pulse a DOWN pulse, so the delay
can only grow towards one period.

2. Changes
==========

The changes and their reasons are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Original
     - Colvane
     - Reason
   * - 6 to 130 MHz, 0.35 um, 3.3 V
     - 250 to 500 MHz, SKY130, 1.8 V
     - The loop regenerates the fabric clock of a router cluster.
   * - Feedback taken at the multiplexer output
     - Feedback taken from the spine after the output buffer, through an
       in_buffer equal to the reference one
     - The latency is specified at the spine, and the equal receivers cancel.
   * - setupb pulls the control voltage to VDD
     - setupb pulls vctrl to vtop, a buffered fraction of VDD about 0.35 V
       below it (1.45 V at tt), at which the replica still regulates 50 mV
       higher at every corner
     - At 1.8 V the replica bias and the pump's UP source lose headroom near
       VDD, so the line's minimum delay is taken at vtop.
   * - Mux select decoded directly from d3 to d10
     - The logic decodes the captured code at fref/8, then VERIFY checks the
       whole path to the spine with a guarded spine latch
     - The post-tap delay is a large share of a 2 ns period.
   * - Start circuit gates both PFD inputs after two falling vcdl_clk edges
     - The reference is never gated. The PFD is held in reset while
       startb = 0 and its UP side is held until the first feedback edge
     - A gated reference edge can be swallowed at 2 ns, which walks the loop
       to two periods.
   * - The control voltage may run down to the low rail
     - rail_lo also holds the PFD in reset through the start gate, so vctrl
       stops near the rail_lo trip and rail_lo stays high. The trip lies
       above the swing limit at 250 MHz; at 500 MHz the edges die above it
       (datasheet section 6).
     - Below the line's swing limit the edges die, the PFD then pairs each
       reference edge with its own fb and runs vctrl to the top rail, and a
       tap that cannot span the period never shows as railing low.
   * - Full pump current from the start
     - Quarter pump current (soft) through acquisition, full current after
       the second good audit, and lock declared on four good audits at full
       current
     - Edges in flight pick up little extra delay during acquisition, and
       the handover comes before locked rises.
   * - Selection only at start
     - Audit of the selected tap in lock, and rail detectors on vctrl
     - A frequency step must relock at one period.
   * - setupb made by the start circuit
     - startb and setupb made by the sequencer in the logic
     - The logic owns every mode change.
   * - Loop capacitors switched by a 3-bit decoder
     - cap_mim_m3_1 sections of 80, 160 and 320 fF over a base section of
       240 fF, code k - 3 for tap k
     - The loop bandwidth stays near fref/20 at every tap, because the line's
       gain grows with the number of cells.
   * - Dynamic PFD without a reset input
     - Precharge PFD with a reset input and an UP-side hold, and weak keepers
     - A PFD left without edges for 512 ns must keep its state, and the start
       gate must be able to clear it.
   * - Charge pump of the self-biased DLL
     - Steering pump whose idle node a follower holds at vctrl, with the sink
       set by an untrimmed copy of one unit pair, and the units' current taken
       from the tail copy through an lvt diode into a standard mirror
     - A trim amplifier inside the loop acted as a second integrator and left
       charge for the cycles after each pulse, and the tail copy alone let
       the loop gain vary 2.3 times on tap 10 at ff.

3. Open differences
===================

The plan derives vtop from the replica. The first transistor loop uses a
buffered resistor ratio of VDD instead, so vtop follows the supply rather than
the devices. The replica was simulated at tt, ss and ff and still regulates
50 mV above this vtop at each of them.
