.. ===========================================================================
.. logic.rst   Sequencer, lock detection and register block
.. ===========================================================================

=====================
Colvane control logic
=====================

1. Design
=========

The logic is synthesisable SystemVerilog in rtl/, with no parameters. It runs
on clk_div8, the reference divided by eight, and holds the start sequencer,
the tap search, lock and loss-of-lock detection and an APB register block on
its own clock (pclk). The files are listed in rtl/files.f in compile order.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - File
     - Content
   * - colvane_sync.sv
     - Two-stage synchroniser on rising edges
   * - colvane_sync_fall.sv
     - Two-stage synchroniser whose first stage takes the falling edge
   * - colvane_reset_sync.sv
     - Reset release in step with clk_div8
   * - colvane_regs.sv
     - Registers and both clock crossings
   * - colvane_sequencer.sv
     - Sequence, tap search, audits, rails and no_fit
   * - colvane_logic.sv
     - Top level

rst_n clears every clk_div8 flip-flop at once and is released two clk_div8
edges later. presetn clears the pclk side. Every output is a flip-flop or a
decode of flip-flops, so each output is known from reset on, and the outputs
to the macro (setupb, startb, soft, arm, sel and cap) come straight from
flip-flops.

2. Ports
========

The ports of colvane_logic are listed below in their order.

.. list-table::
   :header-rows: 1
   :widths: 16 8 10 66

   * - Port
     - Dir
     - Width
     - Function
   * - clk_div8
     - in
     - 1
     - Logic clock from the macro's div8
   * - rst_n
     - in
     - 1
     - Asynchronous reset, low active
   * - d
     - in
     - [10:1]
     - Window latches of the edge detector
   * - d_verify
     - in
     - 1
     - Verify spine latch
   * - d_audit
     - in
     - 1
     - Audit spine latch
   * - rail_hi
     - in
     - 1
     - vctrl above the rail_hi threshold
   * - rail_lo
     - in
     - 1
     - vctrl below the rail_lo threshold
   * - setupb
     - out
     - 1
     - Low: the pump pulls vctrl to vtop
   * - startb
     - out
     - 1
     - Low: the PFD is held in reset
   * - soft
     - out
     - 1
     - High: quarter pump current
   * - arm
     - out
     - 1
     - High: the edge detector is armed for one window
   * - sel
     - out
     - [10:3]
     - One-hot tap select of the mux and the spine latches
   * - cap
     - out
     - [2:0]
     - Loop capacitor code
   * - locked
     - out
     - 1
     - Lock declared and held
   * - no_fit
     - out
     - 1
     - No tap fits (cleared by the next declared lock)
   * - state
     - out
     - [2:0]
     - 0 SETUP, 1 DETECT, 2 VERIFY, 3 RELEASE, 4 LOCKED
   * - tap
     - out
     - [3:0]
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
     - [4:0]
     - Byte address, word aligned
   * - pwdata
     - in
     - [31:0]
     - Write data
   * - prdata
     - out
     - [31:0]
     - Read data, zero outside a read
   * - pready
     - out
     - 1
     - Always 1
   * - pslverr
     - out
     - 1
     - 1 on an unmapped or unaligned address

soft is a keyword of IEEE 1800-2012 and later. The files that declare or
connect that port are compiled under ```begin_keywords "1800-2009"``, and an
instance in a file without the directive must connect it by position or as
the escaped name ``\soft``. A Verilated model keeps the name soft.

After reset sel selects tap 7 and cap holds code 4, the reset values of the
TAP and CODE registers.

3. Sequence
===========

The sequence below runs after reset, on a restart request and on every loss
of lock. Counts are in clk_div8 cycles, and every output changes on a rising
edge of clk_div8.

.. list-table::
   :header-rows: 1
   :widths: 12 38 10 40

   * - State
     - Outputs
     - Cycles
     - Exit
   * - SETUP
     - setupb = 0, startb = 0, arm = 0, soft = 1
     - 4
     - DETECT, or RELEASE when release_entry is set
   * - DETECT
     - arm = 1 in the first two cycles
     - 3
     - k = last tap captured in sequence (d1 to dk all 1), SETUP with
       no_fit raised when k < 3
   * - VERIFY
     - sel and cap of the try, arm = 1 in its first cycle
     - 2 a try
     - RELEASE on the largest accepted tap, SETUP with no_fit raised when
       tap 3 is rejected
   * - RELEASE
     - setupb = 1, startb = 1, soft = 1, audit every 2 cycles
     - until lock
     - LOCKED after four good audits in a row
   * - LOCKED
     - soft = 0, audit every 2 cycles
     -
     - SETUP on loss of lock

The first SETUP after reset lasts five cycles, because it also waits for the
register fields' first crossing, so that presets written while rst_n is held
are the ones used. setupb and startb stay low through DETECT and VERIFY. The capacitor code of a
tap is k - 3 (code(k)). sel and cap change only in SETUP and VERIFY, while
vctrl and every capacitor section sit at vtop.

d, d_verify and d_audit pass a first stage on the falling edge of clk_div8
and a second on the rising edge. arm rises at the start of a try, the window
closes within about three reference cycles, and the falling edge four
reference cycles in takes the settled latch. The decision at the end of the
second cycle therefore reads the latches of that try. DETECT keeps arm high
for two cycles and takes k at the end of its third, because the latches clear
half a reference period after arm falls and the decision reads the second
stage. rail_hi and rail_lo pass two rising-edge stages.

4. Tap search
=============

VERIFY starts at max(3, k - VERIFY_OFFSET). An accepted try (d_verify = 1)
moves one tap up, unless the try is tap 10 or the tap above was rejected, in
which case it ends the search on that tap. A rejected try moves one tap down,
unless the tap below was accepted or the try is tap 3. Below an accepted tap
the search ends on that tap, and at tap 3 it raises no_fit and returns to
SETUP.

When the search ends after a rejection, sel and cap return to the accepted
tap and VERIFY holds one more cycle with arm low before RELEASE. The mux then
never switches on the edge on which startb rises, so a switching transient
cannot act as the first fb edge. A search upwards from tap 3 that is rejected
at tap 10 is the longest, at 17 cycles. The lock-time budget of 16 VERIFY
cycles grows by one clk_div8 cycle (eight reference cycles) in that case.

5. Lock and loss of lock
========================

An audit arms the edge detector for one cycle and decides at the end of the
next, so audits run every two cycles from the first cycle of RELEASE. An
audit is good when the selected tap is captured (d_k = 1) and the audit spine
latch is not (d_audit = 0). Four good audits in a row declare lock, which
sets locked, clears no_fit and clears the railed-tap record. An audit that is
neither good nor a loss restarts the count.

In RELEASE and LOCKED, each of the events below is a loss of lock. It adds one
to the loss-of-lock count (saturating at 255) and returns to SETUP.

* An audit with d_k = 0, which means that the latency has grown to two
  periods.
* rail_hi or rail_lo, synchronised, high in two cycles in a row, both outside
  the first 8 cycles after entry into RELEASE. The first possible loss by a
  rail is at the end of the tenth cycle of RELEASE.

A loss by rail_lo records the selected tap, and so does a loss by the audit
or by rail_hi while the synchronised rail_lo is high. The start gate holds the
PFD in reset while rail_lo is high, so vctrl stops near the rail_lo trip, but
the comparator's delay lets it run on past the trip for a short while. If the
line's edges die there, the audit can see the loss before the rail filter
does, and the rail is still the cause. If the record already holds that tap,
no_fit is raised. Lock, reset, a restart request, hold and an entry into
RELEASE through release_entry clear the record. no_fit clears only on reset
and on the next declared lock, and the sequencer goes on retrying while it is
raised. A loop stepped between two valid frequencies, or whose reference
stops and returns, therefore relocks every time with no_fit low, while a tap
that rails low on two restarts in a row with no lock between raises it.

When the reference stops, the last fb edge leaves DN on and the pump pulls
vctrl down to rail_lo, where the start gate holds the PFD in reset. The logic
stops with its clock. When the reference returns, vctrl is still below the
trip, and rail_lo held for two cycles restarts the sequence.

6. Overrides
============

The control bits take effect on clk_div8 as listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Bit
     - Effect
   * - tap_override
     - VERIFY tries only the TAP register (clamped to 3 to 10). Accepted, it
       ends the search there, and rejected, it raises no_fit and returns to
       SETUP. DETECT still runs.
   * - code_override
     - cap takes the CODE register in place of code(k) on every try.
   * - soft_override
     - soft follows soft_value in every state.
   * - hold
     - The sequencer stays in its state and step, arm stays low, and no
       audit, rail or restart request moves it. The railed-tap record is
       cleared. A restart request made during hold is dropped. In RELEASE
       and LOCKED the first audit after hold only re-arms the window, since
       the latches cleared while arm was low.
   * - release_entry
     - SETUP loads sel from TAP and cap from CODE in each of its cycles and
       goes straight to RELEASE after its four cycles, with the outputs of
       RELEASE. DETECT and VERIFY are skipped. SETUP still pulls vctrl to vtop
       for those four cycles.
   * - restart
     - A new sequence starts from SETUP, from any state.

7. Clock crossings
==================

CTRL, TAP, CODE and VERIFY_OFFSET cross from pclk as one word through two
stages and are taken only after their synchronised copy has held one value
for two cycles, so a value caught between bits never reaches the sequencer
and an enable never arrives ahead of the value that it enables. The sequencer reads TAP and CODE
only while an override or release_entry that uses them is set. A restart
write flips a toggle, and each change of the synchronised toggle is one
restart request. The toggle is ignored in the first three cycles after
reset, while its synchroniser fills.

state, tap and cap return to pclk the same way as the fields, and locked and
no_fit through two-stage synchronisers. The loss-of-lock count is registered
in Gray code on clk_div8 and returns through two stages.

8. Verification
===============

The checks below were run on the sources in rtl/.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Check
     - Command
     - Result
   * - Lint
     - make rtl-lint (Verilator 5.046, -Wall)
     - No warning and no waiver
   * - Synthesis
     - make rtl-synth (Yosys 0.69, read_slang, synth)
     - 853 cells, no latch, check clean
   * - Reset test
     - make logic-reset (Icarus Verilog 13.0)
     - unknown_outputs = 0
   * - Sequence smoke test
     - make logic-smoke (Icarus Verilog 13.0)
     - 100 checks, no miss

The reset test drives every input unknown with both clocks running, asserts
and releases rst_n and presetn, runs 24 clk_div8 cycles with the latch and
rail inputs unknown and the bus idle (paddr, pwdata and pwrite unknown), then
drives a stand-in for the edge detector (taps up to 8 captured, taps up to 6
accepted) and register reads and writes until the loop is locked. Every
output bit is sampled every 0.5 ns from the release of reset, and
unknown_outputs is the number of output bits found unknown or floating at
any sample. Icarus takes an unknown decision in an if statement as false, so
an unknown d at the end of DETECT reads as no tap captured. In that run
no_fit rose during the unknown phase and cleared at the first lock, as it
would in a two-state design. The synchronisers carried unknown values while
their inputs were unknown, and the state and every output stayed known. With
the reset of cap removed from a copy of the sources, the test reported
unknown_outputs = 3.

The smoke test drives the same kind of stand-in. It covers the search in
both directions, the clamp at tap 3, loss by audit and by each rail, the
blanking, both no_fit rules, the record cleared by lock, every override, the
register port's error response, a one-hot sel at every edge, and sel and cap
changing only in SETUP and VERIFY. Because its stand-in holds the latches
steady, it did not show that DETECT read latches already cleared, which the
model found (doc/notes/model-detect-cleared-latches.md).

The logic bench (benches/logic.sh, bench logic) closes the Verilated logic
around the event-driven model with two hand-written parameter sets, a
typical one (tests/cases/model/typical.txt) and a slow one whose line fits
at 500 MHz (tests/cases/logic/slow.txt), and checks every output against the state at
every reference edge. Its 28 scenarios cover cold starts at 250, 375 and
500 MHz, the four-frequency sequence at the slow set, reference stops and a
second stop in RELEASE, VERIFY at the slow set at 500 MHz, references above
and below the range, every override, STATUS, reset in lock and the PFD
forced to UP. doc/design_review.rst gives the result of each case.
