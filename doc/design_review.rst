.. ===========================================================================
.. design_review.rst   Review findings and the runs that cover them
.. ===========================================================================

==========================
Colvane design review
==========================

1. Findings
===========

Before any design work the plan was read by reviewers with no part in it, who
worked concrete cases through it at the worst corners. A second reading of
the plan added two cases (S1 and S2). R10 to R16 came from the runs of the
first transistor loop, R17 to R21 from a review of the revised plan, R22
from CI on a clean clone, R23 to R30 from a whole run of the landed loop at
three corners, read edge by edge, R31 to R36 from the next whole run, its
step sequences and the notes on the drawn line, R40 from a CI run that
did not end in time, and R41 from a CI run on the landing machine that
failed. Each finding that held is listed below
with its failing case, its severity, the fix that the design carries, and the
testbench or run that covers it. Where the covering part is not built yet, the
part is named and the item stands on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - tt, 467 MHz, tap 8, 100 ps margin. A gated reference edge is
       swallowed, the first DOWN lasts T + m, and the loop walks to two
       periods.
     - critical
     - The reference is never gated. The PFD is held in reset while
       startb = 0, and its UP side is held until the first feedback edge.
       Quarter pump current until lock.
     - benches/first_down.sp (margin sweep), the loop bench (first_down_ps,
       first_pulse_down). Model start-ups at 40, 50 and 60 % duty cycle wait
       for the model.
   * - R2
     - tt, 390 MHz, tap 10. The PFD still holds UP at startb, each
       reference edge pairs with its own feedback edge, and vctrl runs to the
       top rail.
     - critical
     - PFD reset input held by the start gate while startb = 0.
     - benches/first_down.sp (PFD preset to UP and to DN, 512 ns idle). The
       model run and the logic-bench case wait for those parts.
   * - R3
     - ss, 500 MHz. The window closed a flip-flop delay after the aux edge,
       so VERIFY accepted a tap whose latency was over a period.
     - critical
     - The window opens and closes on ref_aux edges. The spine latches see
       the spine through in_buffer (fb), equal to in_buffer (aux).
     - benches/edge_detect.sp (spine edge swept around ref_aux + T). The
       model run at ss waits for the model.
   * - R4
     - ff, 500 MHz. One guard cannot be both below 150 ps for VERIFY at ss
       and above the phase error allowed at ff.
     - major
     - Two spine latches, t_gv of 80 to 150 ps and t_ga of at least 150 ps.
     - benches/edge_detect.sp (both flip points). The ff loop with a pump
       offset waits for the ff loop to lock.
   * - R5
     - tt, 500 MHz, tap 7. Lock near VDD leaves the pump's UP source and the
       replica without headroom.
     - major
     - setupb pulls vctrl to vtop, about VDD - 0.35 V. I_up within 5 % of
       I_dn from rail_lo to vtop.
     - benches/charge_pump.sp (I_up and I_dn to VDD - 50 mV), the loop
       bench (lock_vctrl_mv).
   * - R6
     - tt, 476 MHz. Three VERIFY tries miss tap 7, which fits.
     - major
     - VERIFY steps down to tap 3, two clk_div8 cycles a try.
     - The loop bench steps VERIFY down from the detected tap. The logic
       bench and the model grid wait for those parts.
   * - R7
     - ss. in_buffer (ref) drives a line_input and in_buffer (fb) does not,
       about 15 ps of latency error.
     - minor
     - A dummy line_input on in_buffer (fb), equal receiver loads.
     - benches/in_buffer.sp (three receivers with their real loads).
   * - R8
     - tt, 250 MHz. The range table's rows disagreed.
     - minor
     - t_max given per corner 50 mV above the rail_lo threshold.
     - benches/delay_line.sp (t_min at vtop, t_max above rail_lo).
   * - R9
     - tt, 500 MHz. The reference stops for 1 us and the logic freezes.
     - minor
     - rail detection restarts the sequence on the reference's return.
     - Model and logic-bench cases wait for those parts.
   * - S1
     - ss, 260 MHz, tap 10. A valid lock about 30 mV below vtop, with a
       rail_hi threshold that an offset puts below the lock, restarts
       forever.
     - major
     - rail_hi trips and releases above vtop by more than its worst offset.
     - benches/rail_detect.sp, the project rows rail_hi_release_above_vtop
       and its mismatch row.
   * - S2
     - ss, 500 and 250 MHz in turn. The same tap rails low twice and no_fit
       is flagged at valid frequencies. A reference stop leaves DN on.
     - major
     - Lock clears the record of the railed tap (doc/logic.rst). The stop
       drives vctrl to rail_lo, not rail_hi.
     - benches/ref_stop.sp shows DN held after a stop until rail_lo holds
       the PFD in reset. The four-frequency case is in the logic bench.

   * - R10
     - ss, 500 MHz, tap 3. When soft falls vctrl drops 100 mV and the loop
       then oscillates with a 20 ns period and no decay. A first-order loop
       cannot, so a bias servo acts as a second integrator.
     - critical
     - Find the servo by runs that hold each servo output at its lock
       value. Every servo inside the loop settles within a fifth of the
       loop's time constant or is held while locked.
     - The loop bench at three corners (dj_pp_ps at ss), model_agreement.
   * - R11
     - tap_convert takes 515 to 570 ps at ss and 390 ps at tt against
       120 ps, so t_f is about 1.1 ns at ss.
     - major
     - Converters biased from a current that tracks the line.
     - The characterisation's t_in_ps and t_post_ps at each corner, the
       model's range table.
   * - R12
     - ff, 250 MHz. rail_lo trips 70 mV above the load copy's V_lo, so
       t_max is 309 ps against the 335 ps that tap 10 needs.
     - major
     - rail_lo's reference from a load copy at a current that follows the
       cells.
     - delay_line at ff, the model's 250 MHz cold start at ff, loop_250_ff.
   * - R13
     - ss, near 455 MHz. Tap 3 needs 367 ps cells, beyond the 339 ps at
       which the line stops carrying edges at 500 MHz.
     - major
     - The range table carries t_slow(f). A chosen tap needs less than
       t_slow at every frequency.
     - The characterisation's t_slow at 250, 375 and 500 MHz, the model's
       1 MHz grid.
   * - R14
     - tt and ss. The quarter-current pump settles 40 to 65 ps early, lock
       is declared on that offset, and the handover moves the latency by
       100 to 230 ps.
     - major
     - Balance the pump at quarter current, or show the handover harmless.
     - The loop bench's soft_error_ps and handover_excursion_ps.
   * - R15
     - tt, 500 MHz. DETECT captures all ten taps and VERIFY rejects four
       before it accepts tap 6.
     - minor
     - VERIFY starts below the DETECT result by an offset register and
       searches up or down to the largest accepted tap.
     - The logic's smoke bench (both directions), the loop bench's VERIFY
       runs, the model's lock_cycles.
   * - R16
     - The loop bench played the logic by fixed times, so a lock that the
       logic would never declare still passed.
     - major
     - The SystemVerilog runs inside the ngspice loop through d_cosim.
     - The loop bench at three corners (locked is the logic's output).
   * - R17
     - ss near 500 MHz. Tap 4 is rejected and tap 3 needs more than t_slow,
       so a shorter t_f does not always help.
     - critical
     - The range table states (6 - k)((k + 1) t_min + t_gv) <= k t_f for
       every tap below 6 at every corner.
     - The model's range table at each corner and its 1 MHz grid at ss.
   * - R18
     - ff, a step from 300 to 500 MHz leaves the line beyond t_slow, yet on
       transistors the loop restarts and relocks.
     - major
     - An edge that meets a cell slower than t_slow dies in the model. Only
       a loop that settles beyond t_slow or fails to relock is a failure.
     - benches/line_step.sp at ff, the model's step grid.
   * - R19
     - tt, 500 MHz, tap 7. A second reference stop during relock rails the
       same tap low again and flags no_fit.
     - minor
     - no_fit is a status that the next declared lock clears, and the
       sequencer keeps retrying.
     - The logic bench (two stops, a stop during relock, a reference
       outside the range).
   * - R20
     - ff, 250 MHz with the logic in the run takes about 35 minutes.
     - minor
     - An override enters RELEASE with the preset tap and code
       (release_entry).
     - The logic bench's override cases, the loop bench's start.
   * - R21
     - ss, 500 MHz. An offset of 4 or 5 starts VERIFY below tap 3, and tap
       3 is never tried.
     - minor
     - The VERIFY start is clamped to tap 3, and the offset resets to 3.
     - The logic's smoke bench, the logic bench at ss parameters.
   * - R22
     - .ci/run on a slower machine. The loop bench outran its 25 minute
       limit and the run ended SIGNOFF FAIL.
     - critical
     - Each bench's limit at three times its measured time, the whole run
       within 150 CPU-minutes, the VERIFY search of R15.
     - .ci/run on a clean clone, with each bench's CPU time recorded.

   * - R23
     - Loop bench, 100 ps phase step, ss. The first edge moves 41.6 ps
       against the model's 21.6 ps, and the fitted time constant kept two
       points (298 %). agree read the whole run, whose SETUP tap move drops
       or repeats a spine edge, and the step came while the latency still
       drifted.
     - critical
     - Find the first edge's excess by runs and put what remains in the
       model with parameters from a block bench at the corner. Settling is
       summed over 30 cycles, agree reads the copy of the run from the
       release that led to lock, and the step comes after a settled lock.
     - benches/line_vctrl_step.sp at three corners, the line_lag deck of
       the characterisation, the model tests of the settling figure,
       model_agreement at every corner.
   * - R24
     - Same steps, tt. The errors 32.7, 20.8, 17.4 and 10.4 ps moved vctrl
       by 1.64, 2.37, 3.49 and 2.06 mV instead of 3.7, 2.4, 2.0 and 1.2 mV.
       The pump's trim amplifier retrimmed vbn after every pulse.
     - serious
     - The idle node is held at vctrl by a follower, I_dn comes from an
       untrimmed copy of one unit pair, and no servo acts inside the loop.
     - benches/pump_memory.sp and its project row pump_memory at three
       corners, with the fault pump_follower_bias_tenth.
   * - R25
     - Loop bench, ss. The soft error is -60.6 ps and the latency moves
       97.4 ps after locked rises (67.4 ps at tt). Switching the extra
       units' gates kicked vbp2 and vbn.
     - serious
     - All four units stay biased and soft parks the extra units' drains
       on the idle node. soft falls after the second good audit, and lock
       is declared on four good audits at full current.
     - The loop bench's lock_error_max_ps (a project row, at most 60 ps)
       and handover_excursion_ps at three corners, the logic bench's
       handover_order scenario, static_phase_error_mismatch.
   * - R26
     - Every tap change moves sel at any phase of the taps, and nothing
       gates the spine.
     - serious
     - Break-before-make tap changes: each leg's enable is a static register
       clocked on the falling edge of its own tap, and a leg turns on only
       while no leg is on. VERIFY arms a try one clk_div8 cycle after its tap.
     - The rows spine_min_pulse and spine_extra_edges at ss and ff (bench
       spine_glitch) and the fault mux_retime_latch. The registers' cost in
       the loop decks stands on signoff/pending (review-R26-mux-cost).
   * - R27
     - Model, locked, reference stopped for 50 ns to 10 us. locked and
       STATUS.locked stay 1 through the stop.
     - serious
     - A stop detector on pclk drops locked and STATUS.locked within 11
       pclk cycles of the last clk_div8 edge and restarts the sequence
       when clk_div8 returns, so locked rises only at the next declared
       lock.
     - The logic bench's stop_while_locked scenario, the model sequence
       r27_stop_while_locked.seq, the Icarus smoke bench.
   * - R28
     - ss, 500 MHz. Tap 4 needs 1913 of 2000 ps, so the extracted line has
       no room.
     - serious
     - More low-current gain in the cell before the line is drawn. A cell
       with a narrower pair and longer loads is the candidate, not taken
       yet.
     - The delay_line bench and the model bench on the extracted line. The
       finding stands on signoff/pending (review-R28-extraction-room).
   * - R29
     - Model bench, ff. Tap 10 serves 250 to 500 MHz and the bandwidth
       spans 5.3 to 12.3 % of fref.
     - serious
     - The pump units' current is a copy of the tail current through an
       lvt diode into a standard mirror, whose ratio grows with the
       current, so the loop gain follows the line's curve.
     - bandwidth_low and bandwidth_high at every corner, the per-tap table
       in the datasheet, the fault pump_reference_double_width.
   * - R30
     - The loop deck's supply is an ideal source.
     - minor
     - A stated supply network in the loop deck (benches/supply_network.sp,
       datasheet section 15).
     - deterministic_jitter at ss in the loop bench, on the extracted line
       with that network.
   * - R31
     - The transistor loop from startb through lock and a step takes 54 to
       93 minutes a corner, and CI 93 to 110 minutes against its 120.
     - critical
     - The specification's two runs: a settling run with the line, its
       converters and div8 behavioural and fitted at the corner, and the
       whole macro on transistors started in lock through locked_entry. The
       whole acquisition stays the main job (make loop).
     - The loop bench at every corner (each figure names its run). The
       settling run's cost and the bench's held pins stand on
       signoff/pending (review-R31-settling-cost, review-R31-held-pins).
   * - R32
     - loop_250_ff, tap 10. The loop settles with the spine 97 to 100 ps
       ahead at 250 MHz at ff.
     - critical
     - None yet. The pump's pulse charge is to be matched from rail_lo to
       vtop and the model's pulse charge taken over vctrl.
     - The loop_250_ff bench in the two-run form (make loop-250-ff, outside
       the whole run). It stands on signoff/pending (loop_250_ff).
   * - R33
     - Model bench, ss, extracted line. 31 frequency steps die at tap 4.
     - serious
     - None yet (rail_lo above the swing limit at every frequency).
     - relock_steps_model at every corner. It stands on signoff/pending.
   * - R34
     - The random-jitter estimate takes each node's noise at static points
       and leaves out the switching edge.
     - serious
     - None yet.
     - The jitter bench. It stands on signoff/pending
       (review-R34-switching-noise).
   * - R35
     - The model's residual has a centroid of 2.6 to 3.9 cycles against 4.0
       on transistors.
     - serious
     - None yet in the model. The transistor run now prints both residual
       sequences and their centroids beside the model started the same way.
     - model_agreement at every corner in the loop bench's transistor run.
   * - R36
     - Ripple bench, tt. 23.8 ps pp for 20 mV at 20 MHz against the 15 ps
       stretch row.
     - minor
     - None yet.
     - The ripple bench. The stretch row stands on signoff/pending
       (ripple-stretch).
   * - R40
     - CI's run of 4f64e8a on a clean clone did not end within its 7200 s.
       The settling run went from reset through DETECT and VERIFY on the
       fitted line (178 of its 410 ns) and cost 57 to 65 CPU-minutes of
       transient at tt and ss (over 68 at ff, not ended), after the
       characterisation and fit; the ff VERIFY decks ran one after another.
     - critical
     - The settling run starts from the logic's release_entry on the tap and
       code that DETECT and VERIFY chose on transistors in the same bench
       (vctrl at vtop after SETUP, as after a search), and runs soft mode,
       the handover and lock; its fit runs beside DETECT and VERIFY. The
       VERIFY decks run in pairs (the tap and the one above it). DETECT and
       VERIFY stay on transistors in the bench and whole in the main job.
     - The loop bench at every corner and the whole run's time (datasheet
       section 19, doc/notes/ci-loop-cost.md). What the whole run still
       costs stands on signoff/pending (ci-budget).
   * - R41
     - CI's run of 2832a04 on the landing machine ended SIGNOFF FAIL after
       6118 s, with bandwidth_high failing without any fault. The model
       bench ran at nice 10 under a 45-minute limit, while the loop and
       deck benches kept every core busy for about 50 minutes.
     - critical
     - The model, jitter and spine_glitch benches run at normal priority.
       The characterisation runs its edge and PFD decks beside the pump and
       line decks and its line_lag and path decks side by side (the same
       parameter file), and the loop bench runs up to four VERIFY decks at
       a time.
     - The whole run's time (doc/notes/ci-loop-cost.md, the landing run of
       2832a04).

2. Results at the typical corner
================================

The testbenches below were run on the schematics of the final first-loop
blocks with `signoff sim signoff/colvane.toml BENCH --corner CORNER`, where the
corner is named. Each result is given as measured, a miss too. Nothing here
was run on an extracted layout, and no mismatch was run except where stated.

.. list-table::
   :header-rows: 1
   :widths: 8 32 60

   * - Item
     - Testbench and corner
     - Result
   * - R1
     - first_down, tt
     - For margins of 50, 100, 200 and 400 ps the first pulse after release
       is DOWN and no reference edge is lost. The first DOWN lasts 147, 115,
       203 and 401 ps. At 50 ps the UP side is not fully precharged at the
       first edge, so DOWN ends late. The feedback in this bench is a chain
       of inverters standing in for the line.
   * - R1
     - loop, tt, ss, ff
     - The first pulse after release is DOWN at every corner
       (first_pulse_down = 1). Its width with the reset overlap is 483 ps at
       tt, 519 ps at ss and 551 ps at ff.
   * - R2
     - first_down, tt
     - With the PFD preset to UP and to DN and 512 ns without edges, the
       first pulse after release is DOWN (203 and 204 ps) and no edge is lost.
       The ff, 125 C, 1.71 V case was not run.
   * - R3, R4
     - edge_detect, tt, ss, ff
     - t_gv is 107.5, 137.5 and 82.5 ps and t_ga is 217.5, 292.5 and
       167.5 ps at tt, ss and ff (flip points found to 5 ps), inside 80 to
       150 ps and at least 150 ps. A tap edge of the previous cycle inside
       the window does not set its latch at any corner.
   * - R3
     - loop, ss
     - DETECT captured taps 1 to 6, and VERIFY stepped down to tap 3, which
       it accepted.
   * - R5
     - charge_pump, tt
     - I_up and I_dn at full current are 131.6 and 125.6 uA at 0.7 V and
       114.4 and 113.8 uA at vtop, a worst mismatch of 4.7 % between them.
       At VDD - 50 mV the pump still sources 25 uA against 85 uA of sink.
   * - R5
     - loop, tt
     - The loop locks at vctrl = 1300 mV, 149 mV below vtop, with the static
       phase error given in the README.
   * - R7
     - in_buffer, tt (ss and ff from the block's first runs)
     - The three receivers with their real loads differ by 1.86 ps at tt.
       At ss and ff they differed by 5.8 and 5.5 ps, a miss against 3 ps,
       because the feedback receiver sees the spine's edge and the others
       the pin's. The miss stands on signoff/pending.
   * - R8
     - delay_line, tt, ss, ff
     - t_min at vtop is 157, 242 and 100 ps. t_max, taken at 250 MHz 50 mV
       above the rail detector's own rail_lo threshold (943, 935 and 931 mV),
       is 423, 592 and 309 ps against at least 340, 425 and 400 ps, so ff
       misses. The rail_lo threshold sits about 70 mV above the load-copy
       V_lo that the line was designed for at ff. At 500 MHz the line stops
       carrying edges below about 1.05 V at tt, 1.18 V at ss and 1.02 V at
       ff. The miss stands on signoff/pending.
   * - S1
     - rail_detect, tt, ss, ff and six mismatch samples at tt
     - rail_hi trips 83.6 mV above vtop at tt and releases 72 mV above it.
       Its release stays at least 68 mV above vtop at every corner and in
       every sample, against the 30 mV of the project rows.
   * - S2
     - ref_stop, tt (ngspice -b by hand)
     - After the reference stops, the last feedback edge leaves DN on and
       vctrl falls from 1.2 V at about 290 mV/ns. rail_lo rises 5.8 ns after
       the stop, 1 ns after vctrl passes the 934 mV trip, and holds the PFD
       in reset through the start gate. vctrl stops at 480 mV, with DN and
       UP off, and rail_lo stays high to the end of the 240 ns run. Before
       the start gate took rail_lo, vctrl fell on to 1.5 mV.

3. Results of the model and logic cases
=======================================

The cases below waited for the logic and the model. The model cases were
run by `make model-cases MODEL_CORNER=CORNER MODEL_PARAMS=FILE` on the
sequences in tests/cases/model/, with the parameter files written by
`signoff sim signoff/colvane.toml characterise --corner CORNER` on the
schematics. The range cases come from `colvane-model sweep` on the same
files (datasheet sections 6 and 11), and the logic cases from
benches/logic.sh (bench logic). Each result is given as run, a miss too.

.. list-table::
   :header-rows: 1
   :widths: 8 32 60

   * - Item
     - Case and run
     - Result
   * - R1
     - Model start-ups at 467 and 500 MHz and ss 260 MHz, duty cycles 40,
       50 and 60 %, at tt, ss and ff
     - At tt and ff every start-up locks at one period with a first DOWN
       pulse (463.6 to 2380 ps wide). At ss 260 MHz all three lock on tap
       10. At ss 467 and 500 MHz with 40 and 60 % duty the narrow half
       period leaves the line beyond t_slow, DETECT captures fewer than
       three taps and no_fit is raised: a miss. At ss 500 MHz and 50 % the
       loop locks on tap 3 only after 1425 cycles and three losses, and at
       467 MHz it does not lock: a miss (datasheet section 6).
   * - R2
     - Logic bench pfd_forced_up (PFD forced to UP as startb rises)
     - The first pulse is DOWN and the loop locks at one period.
   * - R3
     - Model at ss, 500 MHz
     - VERIFY accepts tap 3 and rejects tap 4. The lock on tap 3 is lost
       again, because tap 3 needs cells slower than t_slow there: a miss,
       on the circuits, not the logic.
   * - R4
     - ff loop with a pump offset worth -50 ps
     - Not run. It waits for a held transistor lock at ff.
   * - R5, R6
     - Model sweep, 1 MHz grid, tap boundaries, at tt, ss and ff
     - tt and ff: no false lock and no failed relock. ss: 39 false locks
       from 462 to 500 MHz and 671 failed relocks, each with one end in
       that band.
   * - R6
     - Logic bench verify_three_below
     - At 485 MHz with offset 0 the search tries 9, 8, 7 and accepts 6.
   * - R8
     - Model cold start at 250 MHz, tt, ss and ff
     - Every corner locks on tap 10. At ff the lock sits 31 mV above the
       rail_lo trip, and t_max is 307 ps against 400: a miss against the
       range budget, not against lock.
   * - R9
     - Model sequence r9_reference_stops, logic bench reference_stops and
       stop_resume_250
     - At tt each 1 us stop drops the lock and the loop relocks at one
       period with no_fit low, at 500 and at 250 MHz. At ss the relock
       at 500 MHz fails for the reason of R3.
   * - R19, S2
     - Logic bench second_stop_in_relock, slow_steps and rail_lo_record;
       model sequence r19_second_stop
     - A second stop in RELEASE relocks at one period with no_fit low. 500,
       250, 500 and 250 MHz in turn at the bench's slow parameter set
       relock on taps 3, 10, 3 and 10 with no_fit low. In rail_lo_record
       tap 4, held by the override at 250 MHz, rails low on two restarts in
       a row and raises no_fit, while a hold or a restart between the two
       clears the record. Before the start gate took rail_lo the edges died
       there before rail_lo was held, and the case missed
       (doc/notes/logic-bench-no-fit-below-range.md).
   * - R20
     - Logic bench register_release_entry and release_entry_after_reset
     - RELEASE is entered with the preset tap and code, after a restart and
       from reset.
   * - R21
     - Logic bench verify_slow_500
     - Offsets 3, 4 and 5 all start at tap 3, which is accepted, and tap 4
       is rejected.
   * - no_fit
     - Logic bench no_fit_above_typical, no_fit_below_typical,
       no_fit_above_slow, no_fit_below_slow
     - Above and below the range, on both sets, no_fit rises and no lock is
       declared. Below the range on the slow set the start gate now stops
       vctrl near the rail_lo trip, so the loss comes by rail_lo and the
       second restart on the same tap raises no_fit
       (doc/notes/logic-bench-no-fit-below-range.md).

4. Results of the corner repairs
================================

The loop and model figures below come from a whole `signoff run
signoff/colvane.toml` of commit 40b6010 on a clean clone (benches loop and
model at tt_027C_1v80, ss_125C_1v71 and ff_n40C_1v89), on the schematics with
estimated wire loads. The block figures come from `signoff sim
signoff/colvane.toml BENCH --corner CORNER` on the same circuits, with
`--samples 6` where mismatch is named. Each result is given as run, a miss
too.

.. list-table::
   :header-rows: 1
   :widths: 8 32 60

   * - Item
     - Testbench and corner
     - Result
   * - R7
     - in_buffer, tt, ss, ff
     - The receivers differ by 1.86, 5.8 and 5.5 ps, a miss at ss and ff. A
       four-stage receiver gave 2.39, 2.46 and 2.86 ps but added 60 to 77 ps
       to t_f and was not taken (doc/notes/receivers-four-stage-attempt.md).
   * - R10
     - Loop deck at ss with each servo output held in turn; replica_bias
       and loop at tt, ss, ff
     - Holding vbp removed the oscillation (dj 1.7 ps against 120.5), and
       holding the pump's bias did not, so the replica-bias servo was the
       element. The one-stage servo settles vbp within 1.15, 1.58 and
       0.86 ns at tt, ss and ff. The loop's final-window spread is 0.38 ps
       at tt and 0.44 ps at ss.
   * - R11
     - characterise (path deck), tt, ss, ff
     - With the tap converters biased from vbp, t_f is 607.4, 774.4 and
       486.8 ps, inside about 600 ps at tt and at most 950 ps at ss. The ten
       converters draw 1.76 mW at tt against a 1.2 mW share, a miss that
       stands on signoff/pending.
   * - R12
     - characterise and rail_detect, tt, ss, ff, six mismatch samples
     - rail_lo's reference is a load copy fed from a constant-gm current.
       t_max is 509.0, 576.3 and 430.8 ps, at least 400 ps at ff. Six
       samples move the trip by -19 to +45 mV, so one ff sample's t_max
       falls under 400 ps and one ss sample trips below the vctrl where
       edges die at 250 MHz: a miss on signoff/pending.
   * - R13, R17
     - model sweep, tt, ss, ff
     - At ss tap 4 fits at 500 MHz, and at its boundary (459 MHz) it needs
       350.7 ps against a t_slow of 371.1 ps. Tap 5 needs 335.3 ps against
       442.6 ps. No cold start or step fails at any corner.
   * - R14
     - loop, tt, ss
     - soft_error_ps is -37.3 ps at tt and -60.6 ps at ss, and the handover
       moves the latency by 67.4 and 97.4 ps: a miss. A reworked pump cut
       the handover shift in its own bench to 5 to 6 ps but gave 108.7 ps in
       the pfd_cp mismatch bench and was not taken
       (doc/notes/pump-rework-mismatch.md).
   * - R18
     - model sweep, tt, ss, ff
     - With an edge beyond t_slow counted as dead, every step of the 5 MHz
       grid and across the tap boundaries relocks at one period.
   * - R20
     - loop_250_ff
     - Not built; it stands on signoff/pending.
   * - R22
     - .ci/run on a clean clone, 8 cores
     - The run of 40b6010 took 60.6 minutes and 159.5 CPU-minutes, over the
       150 CPU-minute budget. The loop bench took 39.2, 31.5 and 53.1
       minutes at tt, ss and ff, the model bench 4.4 to 6.2, and the faults
       6.2 minutes of wall time. The miss stands on signoff/pending.

5. Results of the loop dynamics repairs
=======================================

The loop figures below come from the loop bench (`signoff sim
signoff/colvane.toml loop --corner CORNER`) on the schematics of commit
cb2c233, with the model's comparison taken again by `colvane-model agree` of
commit 574486f on the same runs. The block figures come from `signoff sim`
of the named bench on the same circuits. Each result is given as run, a miss
too.

.. list-table::
   :header-rows: 1
   :widths: 8 32 60

   * - Item
     - Testbench and corner
     - Result
   * - R23
     - line_vctrl_step, tt, ss, ff; loop and agree, tt, ss
     - A step of vctrl alone moves the first edge less than the static
       table (gain ratio 0.88 / 0.71 / 0.95), and the 100 ps phase step
       moves it more (1.45 / 2.89 / 1.02) because the longer gap before the
       stepped edge lets cells near their swing limit settle further. The
       model takes the lag, the instant share and the gap gain from the
       line_lag deck. In the whole run of commit 7d20200 settling_error_pct
       is 0.66 % at tt (S 1.747 against 1.759 cycles), 6.97 % at ff (1.818
       against 1.945) and 42.67 % at ss (1.630 against 0.934): a miss at
       ss, on signoff/pending with three attempts in
       doc/notes/model-agreement-attempts.md.
   * - R24
     - pump_memory, tt, ss, ff
     - memory_pct 4.79 / 1.31 / 1.67 % against 30.9 / 33.3 / 19.9 % for the
       trimmed pump (limit 5 %). The fault pump_follower_bias_tenth gives
       13.1 % at tt and 13.8 % at ff. vbp's lag (0.94 to 1.0 ns at tt, 0.68
       ns at ff) is within a fifth of the loop's time constant at tt and ff,
       but at ss (1.29 to 1.40 ns against about 0.96 ns) it is not, which
       stands on signoff/pending.
   * - R25
     - loop, tt, ss; logic bench
     - The handover moves the latency by -9.3 ps at tt and -32.0 ps at ss
       (67.4 and 97.4 ps before), before lock is declared. The largest error
       from the rise of locked to the step is 5.78 ps at tt and 19.98 ps at
       ss (lock_error_max, at most 60 ps). static_phase_error_mismatch is
       18.3 ps worst of 20 samples. The logic bench's handover_order
       scenario passes.
   * - R27
     - logic bench, model replay
     - stop_while_locked: over ten stops of 200 ns to 10 us at every
       clk_div8 phase, locked fell at most 110.0 ns after the last edge,
       STATUS read locked 0 and stopped 1, each stop relocked and no_fit
       stayed low. A 50 ns stop ends before the detector fires, and rail_lo
       then restarts the loop after the return.
   * - R29
     - model, tt, ss, ff
     - bandwidth 4.93 to 6.30 % at tt, 5.70 to 7.12 % at ss and 3.37 to
       5.51 % at ff in the model bench of the whole run of commit 7d20200
       (tap 10 at ff spanned 5.3 to 12.3 % before). The fault
       pump_reference_double_width gives 11.44 % at tt (`signoff sim` on a
       patched copy).
   * - R26, R28, R30
     - none
     - Not built. Each stands on signoff/pending.

6. Results on the drawn line
============================

The results below come from the .ci/run of commit daaee7c on a clean clone:
`signoff run signoff/colvane_line.toml` (drc, lvs, pex and the delay_line
bench on the extracted line) and `signoff run signoff/colvane.toml`, whose
loop, model, rail_detect and pump benches take the extracted line, with the
loop fed through the supply network of datasheet section 15. Each result is
given as run, a miss too.

.. list-table::
   :header-rows: 1
   :widths: 8 32 60

   * - Item
     - Testbench and corner
     - Result
   * - R28
     - delay_line, model, loop; tt, ss, ff
     - The extracted line runs within 1 % of the schematic's t_min with
       the estimated wire loads, but at ss t_f grows from 774.4 to 800.5 ps
       and t_slow(500 MHz) falls from 314.4 to 307.1 ps. Tap 4 needs
       350.7 ps at its boundary (453.9 MHz) against 356.5 ps, and 31
       frequency steps from tap 4 down to 380 to 415 MHz end with dying
       edges in the model (relock_steps_model at ss, a miss). The loop
       locks at one period at every corner. A narrower pair with longer
       loads clears the ss case on the drawn line but misses
       line_slow_end (385.8 ps) and bandwidth_low (2.291 %) at ff
       (doc/notes/line-extraction-room.md). The finding stays on
       signoff/pending.
   * - R30
     - loop, tt, ss, ff
     - deterministic_jitter 2.046 / 1.546 / 1.621 ps pp on the extracted
       line with the network (0.35 / 0.35 / 0.40 on the schematic with an
       ideal supply), within 8 ps. The audits' supply current through the
       network is the largest source (dj_sources bench at ss,
       doc/notes/loop-supply-network.md).
   * - R7
     - loop, tt, ss, ff
     - The ref receiver now drives the drawn line's input stage and its
       wiring, while the fb receiver's dummy line_input is a schematic. The
       loop's static phase error, which holds the receivers' difference,
       is 0.29 / 1.08 / 3.43 ps. The in_buffer bench takes the schematic
       line_input and was not run on the drawn line.
   * - R12
     - rail_detect, tt with six mismatch samples, ss, ff
     - The rail_lo trip reads 901.2 mV at tt (950.3 and 863.6 mV at ss and
       ff). Six mismatch samples move it from -19.5 to +54.8 mV, which the
       open item review-R12-rail-lo-mismatch still holds.
   * - R13
     - model, ss, tt, ff
     - t_slow(500 MHz) is 307.1 / 371.9 / 376.4 ps at ss / tt / ff. The
       cells of tap 4 at ss stay below it only just: at 500 MHz they run at
       about 300 ps ((2000 - 800.5) / 4) against 307.1 ps, and the margin at
       the tap 4 boundary is 5.9 ps (R28 above).

7. Results of the spine, jitter, ripple and 250 MHz parts
=========================================================

The results below come from `signoff sim` runs of single benches on the
extracted line, with the out folder named in each row.

.. list-table::
   :header-rows: 1
   :widths: 8 32 60

   * - Item
     - Testbench and corner
     - Result
   * - R26
     - spine_glitch, ss and ff (signoff sim, and the stopped
       .ci/run of fd9a4d1)
     - A mux whose legs each take their enable from a static register
       clocked on the falling edge of their own tap, turning on only while
       no leg is on, gave a shortest spine pulse of 0.4225 T at ss and
       0.4715 T at ff with no extra edge (the mux as built: 0.1655 and
       0.1266 T, with 1 and 6 extra edges). The new tap reached the spine up
       to 2.73 T after sel, so the sequencer now arms each VERIFY try one
       clk_div8 cycle after it sets the tap (logic bench failures = 0). The
       latch fault (the register left open while its tap is low) gave
       0.3019 T at ss and 0.1009 T with one extra edge at ff. In the whole
       run the registers made the loop decks run far longer than CI allows,
       so the mux was not taken and R26 stays open
       (doc/notes/spine-tap-change.md).
   * - R20
     - loop_250_ff, ff (build/l250_smoke, build/l250_ideal)
     - The bench enters RELEASE through release_entry on tap 10, code 7 at
       250 MHz with vctrl preset near lock, and runs 492 ns with the logic
       in the run. Two 100 ns runs of its deck settled with the spine 96.9
       ps ahead with the supply network and 99.5 ps ahead on an ideal
       supply, over the 60 ps static phase error. The whole bench takes over
       63 CPU-minutes, so it has no row in the CI run. It stays on
       signoff/pending (loop_250_ff, doc/notes/loop-250-ff.md).
   * - R8
     - model, ff (build/l250_model, and `colvane-model replay` of a cold
       start at 250 MHz on its parameters)
     - At 250 MHz at ff the model locks on tap 10 with vctrl at 962.8 mV,
       99.3 mV above the rail_lo trip (863.5 mV), and t_max is 440.3 ps
       against at least 400 ps.

