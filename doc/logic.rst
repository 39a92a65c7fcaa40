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
   * - colvane_stop_detect.sv
     - Reference stop detector on pclk and its handshake
   * - colvane_regs.sv
     - Registers and both clock crossings
   * - colvane_sequencer.sv
     - Sequence, tap search, audits, rails and no_fit
   * - colvane_logic.sv
     - Top level

rst_n clears every clk_div8 flip-flop at once and is released two clk_div8
edges later. presetn clears the register port. Every output is a flip-flop
or a decode of flip-flops, so each output is known from reset on, and the
outputs to the macro (setupb, startb, soft, arm, sel and cap) come straight
from flip-flops. locked is the sequencer's lock flip-flop gated by the stop
detector's flip-flop on pclk (section 7).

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
     - Lock declared and held, low while the reference is stopped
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

The sequence below runs after reset, on a restart request, on every loss of
lock and when the reference returns after a stop. Counts are in clk_div8
cycles, and every output changes on a rising edge of clk_div8, except that
the stop detector lowers locked on a pclk edge (section 7).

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
     - DETECT, RELEASE when release_entry is set, LOCKED when
       locked_entry is set
   * - DETECT
     - arm = 1 in the first two cycles
     - 3
     - k = last tap captured in sequence (d1 to dk all 1), SETUP with
       no_fit raised when k < 3
   * - VERIFY
     - sel and cap of the try in its first cycle, arm = 1 in its second
     - 3 a try
     - RELEASE on the largest accepted tap, SETUP with no_fit raised when
       tap 3 is rejected
   * - RELEASE
     - setupb = 1, startb = 1, audit every 2 cycles, soft = 1 until the
       second good audit in a row and 0 after it
     - 12 or more
     - LOCKED on the fourth good audit in a row at full current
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
and a second on the rising edge. arm rises in the second cycle of a try, the window
closes within about three reference cycles, and the falling edge four
reference cycles in takes the settled latch. The decision at the end of the
try's last cycle therefore reads the latches of that try. DETECT keeps arm high
for two cycles and takes k at the end of its third, because the latches clear
half a reference period after arm falls and the decision reads the second
stage. rail_hi and rail_lo pass two rising-edge stages.

A try sets sel and cap one cycle before it raises arm, so the window never
opens before the mux has moved to the new tap, whatever the mux's own delay
from sel to the spine.

The two entry bits of CTRL skip the search (section 8). With release_entry,
SETUP takes sel from TAP and cap from CODE and goes on to RELEASE. With
locked_entry it takes the same presets and goes straight to LOCKED, with the
outputs of LOCKED from its first edge: setupb and startb high, soft low,
locked high and the first audit armed. The entry counts as a declared lock.
It clears no_fit and the railed-tap record, and the rails are blanked for
the first 8 cycles, as after an entry into RELEASE. The audits and
loss-of-lock detection then run as in any LOCKED state. When both bits are
set, locked_entry wins and SETUP goes to LOCKED.

Under locked_entry SETUP also waits until sel and cap hold the presets, so
that the mux never switches on the edge on which startb rises. The presets
are loaded in the first cycle of SETUP, so the wait adds a cycle only when
they arrive with the register fields' first crossing after reset, and that
first SETUP then lasts six cycles. A loss of lock, a restart or a reference
stop returns to SETUP as usual, and while the bit stays set that SETUP
enters LOCKED again on the presets, as release_entry re-enters RELEASE.

The locked entry serves the transistor run of the whole macro, which starts
with vctrl preset at its lock point. After a loss SETUP has pulled vctrl to
vtop, so the next LOCKED declares lock before the loop has pulled in, and
the pull-in runs at full current.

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

5. Lock and handover
====================

An audit arms the edge detector for one cycle and is judged at the end of the
next, so audits run every two cycles from the first cycle of RELEASE, and the
edge that judges one audit arms the next. An audit is good when the selected
tap is captured (d_k = 1) and the audit spine latch is not (d_audit = 0). The
pump runs at quarter current (soft = 1) from RELEASE until the handover.

The handover and lock follow the rules below.

* soft falls on the edge that judges the second good audit in a row in
  RELEASE, at the earliest four cycles (32 reference cycles) into RELEASE.
* Lock is declared on the fourth good audit in a row at full current, at the
  earliest twelve cycles (96 reference cycles) into RELEASE. Declaring lock
  sets locked, clears no_fit and clears the railed-tap record.
* A bad audit (d_k = 1, d_audit = 1) restarts the count in force, and after
  the handover soft stays low.
* An audit with d_k = 0 is a loss of lock (section 6).

The audit armed on the edge on which soft falls counts as the first at full
current. arm is taken into the macro on a falling reference edge, so that
audit's window opens on a later rising reference edge and judges the spine
edge launched by that edge, after soft fell. Three more good audits, 16, 32
and 48 reference cycles later, must follow, so lock is declared 64
reference cycles after the handover at the earliest.

soft does not rise again after a bad audit. Switching back to quarter
current would be a second handover with its own disturbance of the pump's
bias nodes, the cause of the excursion in the design review (R25), and that
disturbance could make the next audit bad in turn. A bad audit that is not a
loss leaves the phase error within the band that d_k still holds, and the
full-current loop, the one that runs in LOCKED, corrects it.

soft_override changes only the soft pin. The audits are counted as if soft
followed the sequence, so lock is declared on the same audits whatever
soft_value holds. The first audit after hold is skipped (section 8) and
neither counts nor restarts the count.

Compared with lock on four good audits from the start of RELEASE, the
handover adds two audits (32 reference cycles) to every lock. The table below
gives the worst cold start (lock_cycles) and the slowest relock of
`colvane-model sweep`, in reference cycles, with the earlier rule and with
the handover. The corner sets are the parameters that the model bench
characterised at each corner, with the line-lag and pump-memory entries set
to zero. The limit is 500 cycles.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Parameter set
     - Lock, four audits
     - Lock, handover
     - Relock, handover
   * - tt_027C_1v80
     - 218
     - 250
     - 279
   * - ss_125C_1v71
     - 234
     - 266
     - 303
   * - ff_n40C_1v89
     - 186
     - 218
     - 0 (no step lost the lock)
   * - tests/cases/model/typical.txt
     - 218
     - 250
     - 391

6. Loss of lock
===============

In RELEASE and LOCKED, each of the events below is a loss of lock. It adds one
to the loss-of-lock count (saturating at 255) and returns to SETUP.

* An audit with d_k = 0, which means that the latency has grown to two
  periods.
* rail_hi or rail_lo, synchronised, high in two cycles in a row, both outside
  the first 8 cycles after entry into RELEASE. The first possible loss by a
  rail is at the end of the tenth cycle of RELEASE.
* A reference stop, taken when clk_div8 returns (section 7).

A loss by rail_lo records the selected tap, and so does a loss by the audit
or by rail_hi while the synchronised rail_lo is high. The start gate holds the
PFD in reset while rail_lo is high, so vctrl stops near the rail_lo trip, but
the comparator's delay lets it run on past the trip for a short while. If the
line's edges die there, the audit can see the loss before the rail filter
does, and the rail is still the cause. If the record already holds that tap,
no_fit is raised. Lock, reset, a restart request, a reference stop, hold and
an entry into RELEASE through release_entry or into LOCKED through
locked_entry clear the record. no_fit clears only on reset and on the
next declared lock, and the sequencer goes on
retrying while it is raised. A loop stepped between two valid frequencies,
or whose reference stops and returns, therefore relocks every time with
no_fit low, while a tap that rails low on two restarts in a row with no lock
between raises it.

7. Reference stop
=================

The logic stops with clk_div8 when the reference stops, so the stop is
detected on pclk, which keeps running. Two toggle flip-flops, one on each edge
of clk_div8, pass two-stage synchronisers into pclk. Each toggle runs at a
sixteenth of the reference, so pclk samples it without aliasing, and together
they change every four reference cycles. A counter on pclk clears whenever
either toggle changes, and when it reaches 8 the flag stopped is set and a
request toggle flips.

The locked pin is the sequencer's lock flip-flop AND NOT stopped, and
STATUS.locked is its synchronised copy AND NOT stopped, so both fall on the
pclk edge that sets stopped. STATUS.stopped (bit 14) reads the flag. The
request crosses into clk_div8 through two stages. When clk_div8 returns, the
sequencer takes it on its third edge, outside hold, as it takes a restart
request: it returns to SETUP, counts one loss of lock if it was in RELEASE or
LOCKED, and clears the railed-tap record, so a stop never raises no_fit. On
the same edge its lock flip-flop falls and its own toggle copies the request.
That toggle returns to pclk through two stages, and stopped clears once it
matches the request, so the pin cannot rise before the next declared lock.
Stops that follow one another before the sequencer has taken the first are
taken as one.

The bound and the limits at pclk = 100 MHz are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16

   * - Quantity
     - pclk cycles
     - At 100 MHz
   * - locked and STATUS.locked low after the last clk_div8 edge, at most
     - 11
     - 110 ns
   * - Longest gap between toggle changes at 250 MHz
     - 2
     - 20 ns
   * - Gap after which a running reference reads as stopped
     - 8
     - 80 ns

The last clk_div8 edge follows the last reference edge by the divider's
delay (100 ps in the model), so locked falls at most 110 ns and that delay
after the last reference edge. A
running reference slower than about 57 MHz reads as stopped, and one below
the range, such as the 100 MHz case of the logic bench, does not. pclk must
run above 62.5 MHz, twice the toggles' rate at 500 MHz, and below about
400 MHz, where a gap at 250 MHz reaches 8 pclk cycles.

A stop shorter than the bound can end before the detector fires. In the
model a 50 ns stop at 500 MHz still let the held DOWN pulse trip rail_lo,
and rail_lo held for two cycles after the return restarted the sequence as a
loss of lock.

The pclk side is held in reset by the logic's own reset, through a two-stage
release on pclk, so both toggles start equal and nothing counts while the
logic is held. A stop under hold lowers locked, and the sequencer takes it
only once hold clears, so locked stays low until the lock that follows. If
pclk stops, the detector stops with it and locked follows the sequencer
alone. The transistor loop bench's co-simulation wrapper stops pclk before
it releases rst_n, so there the detector stays in reset.

8. Overrides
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
     - soft follows soft_value in every state. The audits are counted as
       without it (section 5).
   * - hold
     - The sequencer stays in its state and step, arm stays low, and no
       audit, rail or restart request moves it. The railed-tap record is
       cleared. A restart request made during hold is dropped. In RELEASE
       and LOCKED the first audit after hold only re-arms the window, since
       the latches cleared while arm was low. A reference stop during hold
       is taken once hold clears (section 7).
   * - release_entry
     - SETUP loads sel from TAP and cap from CODE in each of its cycles and
       goes straight to RELEASE after its four cycles, with the outputs of
       RELEASE. DETECT and VERIFY are skipped. SETUP still pulls vctrl to vtop
       for those four cycles.
   * - locked_entry
     - As release_entry, but SETUP goes straight to LOCKED, with the outputs
       of LOCKED and with no_fit cleared (section 3). It wins when
       release_entry is also set.
   * - restart
     - A new sequence starts from SETUP, from any state.

9. Clock crossings
==================

CTRL, TAP, CODE and VERIFY_OFFSET cross from pclk as one word through two
stages and are taken only after their synchronised copy has held one value
for two cycles, so a value caught between bits never reaches the sequencer
and an enable never arrives ahead of the value that it enables. The sequencer reads TAP and CODE
only while an override or entry bit that uses them is set. A restart
write flips a toggle, and each change of the synchronised toggle is one
restart request. The toggle is ignored in the first three cycles after
reset, while its synchroniser fills.

state, tap and cap return to pclk the same way as the fields, and the lock
flip-flop and no_fit through two-stage synchronisers. The loss-of-lock count
is registered in Gray code on clk_div8 and returns through two stages. The
stop detector's own crossings are described in section 7.

10. Verification
================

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
     - 996 cells, no latch, check clean
   * - Reset test
     - make logic-reset (Icarus Verilog 13.0)
     - unknown_outputs = 0
   * - Sequence smoke test
     - make logic-smoke (Icarus Verilog 13.0)
     - 275 checks, no miss
   * - Loop bench wrapper
     - tests/logic/cosim_tb.sv, run by benches/logic.sh
     - Lock at each entry with pclk stopped, no stop seen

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
blanking, both no_fit rules, the record cleared by lock, the handover with
and without a bad audit at full current, clk_div8 stopped high and low for
400 ns in lock and under hold, a pause shorter than the detector's count,
every override, both entry bits alone and together, the register port's
error response, a one-hot sel at every
edge, and sel and cap changing only in SETUP and VERIFY. With pclk at
135 MHz in that test, locked fell within 11 pclk cycles of the last clk_div8
edge at each stop. Because its stand-in holds the latches
steady, it did not show that DETECT read latches already cleared, which the
model found (doc/notes/model-detect-cleared-latches.md).

The logic bench (benches/logic.sh, bench logic) closes the Verilated logic
around the event-driven model with two hand-written parameter sets, a
typical one (tests/cases/model/typical.txt) and a slow one whose line fits
at 500 MHz (tests/cases/logic/slow.txt), and checks every output against the state at
every reference edge. Its 31 scenarios cover cold starts at 250, 375 and
500 MHz, the four-frequency sequence at the slow set, reference stops and a
second stop in RELEASE, VERIFY at the slow set at 500 MHz, references above
and below the range, every override, STATUS, reset in lock and the PFD
forced to UP. At every edge locked may be high only in LOCKED, and low in
LOCKED only from a reference stop until the sequencer leaves LOCKED. Every
lock must come at least six audits into RELEASE with soft fallen at least
four audits before it. handover_order reads each audit's window and checks
the handover rule audit by audit, once from a cold start and once with a
phase step of t_ga + 150 ps as soft falls, which makes the first audit at
full current bad. stop_while_locked stops the reference for 1 us at each of
the eight clk_div8 phases of the last edge, and for 200 ns, 10 us and 50 ns,
and checks the bound, STATUS during the stop, one loss, no_fit and the
relock. register_locked_entry locks at 375 MHz through release_entry on tap 9
and code 5, restarts with locked_entry and vctrl held at that lock point
through SETUP, and checks that LOCKED follows SETUP at once on the presets,
with soft low, locked high and the audits running. It then steps the
reference to 470 MHz, beyond tap 9, where every entry is lost, and back to
400 MHz, where LOCKED on the presets holds at one period. SETUP may go to
RELEASE only under release_entry alone and to LOCKED only under
locked_entry. After a locked entry that follows a loss, the lock band is
checked from 128 reference cycles on, since that entry declares lock with
vctrl at vtop. doc/design_review.rst gives the result of each case.

The wrapper check compiles the transistor loop bench's co-simulation wrapper
(benches/cosim/colvane_loop_cosim.sv) with a stand-in for the macro and runs
it as the loop bench does, with pclk stopped once the presets are loaded,
once at each value of its ENTRY parameter. The stand-in's clk_div8 runs from
2.5 ns, and it captures taps 1 to 7 and accepts a try on tap 7 or below. The results are listed in the table
below, from benches/logic.sh run by signoff on the working tree. The stop
detector never fired, and benches/logic.sh adds a miss of each entry to
failures.

.. list-table::
   :header-rows: 1
   :widths: 12 30 58

   * - ENTRY
     - Start
     - Result
   * - 0
     - The logic's own search
     - One search, RELEASE at 314.5 ns on tap 7, soft low at 378.5 ns, lock
       at 506.5 ns
   * - 1
     - release_entry on tap 7, code 4
     - RELEASE at 10.5 ns, soft low at 74.5 ns, lock at 202.5 ns
   * - 2
     - locked_entry on tap 6, code 2, pins held
     - Pins held until LOCKED at 10.5 ns, then the logic's own, no RELEASE

With ENTRY = 2 the wrapper drives setupb high, startb, soft and arm low, sel
on the preset tap and cap on the preset code from time zero, so SETUP never
pulls vctrl to vtop, and passes the pins to the logic on the clk_div8 edge
that enters LOCKED. The logic's pins then differ from the held ones only in
startb and arm, and the wrapper prints an error line if sel, cap, setupb or
soft differ.
