.. ===========================================================================
.. logic.rst   Sequencer and lock logic, as planned
.. ===========================================================================

=====================
Colvane control logic
=====================

The logic is not built yet. This page holds the rules that it must follow, so
that the SystemVerilog and its bench start from them.

1. Sequence
===========

The logic runs on clk_div8, the reference divided by eight. After reset, on a
restart request and on loss of lock it runs the steps in the table below.

.. list-table::
   :header-rows: 1

   * - Step
     - Outputs
     - Length (clk_div8 cycles)
     - Exit
   * - SETUP
     - setupb = 0, startb = 0, arm = 0, soft = 1
     - 4
     - vctrl at vtop, PFD in reset, latches cleared
   * - DETECT
     - arm = 1
     - 3
     - k is the last tap captured in sequence, no_fit if d3 = 0
   * - VERIFY
     - sel = k, cap = k - 3, arm pulsed
     - 2 a try
     - d_verify = 1, else k = k - 1 down to tap 3, then no_fit
   * - RELEASE
     - setupb = 1, startb = 1
     - until lock
     - lock after four good audits in a row
   * - LOCKED
     - soft = 0, audit every 2 cycles
     -
     - loss of lock restarts from SETUP

An audit is good when the selected tap is captured (d_k = 1) and the audit
spine latch is not (d_audit = 0). An audit with d_k = 0 means that the latency
has grown to two periods, and counts as loss of lock. rail_hi or rail_lo held
for two cycles, outside the first 8 cycles after RELEASE, also counts as loss
of lock.

2. No-fit rule
==============

The logic keeps a record of the tap that last railed low. Declaring lock clears
that record. no_fit is flagged only when VERIFY ends below tap 3, or when a
restart selects the recorded tap again and that tap rails low before the loop
declares lock. A loop that switches between two valid frequencies, for example
500, 250, 500 and 250 MHz at the slow corner (taps 3 and 10), therefore
relocks at every step and never flags no_fit. The logic bench must run that
four-frequency sequence.

3. Reference stops
==================

When the reference stops, the last feedback edge sets DN and no reference
edge ends it, so the pump pulls vctrl down towards rail_lo, not up. The logic
stops with its clock. When the reference returns, rail_lo held for two cycles
restarts the sequence. Because lock clears the railed-tap record, two stops in
a row at one valid frequency must not flag no_fit. The logic bench must stop
the reference for 1 us while locked, twice, and check that the loop relocks at
one period each time with no_fit low.
