# CI time: the transistor loop dominates the sign-off run

The whole .ci/run of b1897d8 took 171 CPU-minutes on 8 cores, against a budget of 150. About 140 of them were the loop bench. Each corner's loop simulation holds 44 000 to 53 000 time points over 402 ns. The step is set by the circuit's own activity (ten cells switching at 500 MHz): about 118 points a nanosecond at tt, and a 30 ns run with a 40 ps maximum step took as many points as one with 10 ps. The cost is therefore the simulated time, at about 4 to 6 CPU-seconds a nanosecond for the whole macro (1010 transistors, 5622 equations), and 105 ns of the 402 ns were the logic's reset synchroniser and SETUP cycles, in which the macro only holds vctrl at vtop.

Tried, with the run that showed each result:
1. rail_detect bench: the clean and ripple sweeps cross each threshold slowly only within 25 mV of it, so one run takes 20 to 44 CPU-seconds instead of about 4 CPU-minutes, and the nine runs of a sign-off take 4 CPU-minutes instead of 33 (CI run of b1897d8).
2. One characterisation a corner shared by the model and loop benches under a lock. It saved about 2.5 CPU-minutes a corner, but a bench must run the simulations that its own figures come from, so it was removed again: each bench characterises its corner.
3. DETECT and VERIFY in one ngspice session, with the logic's outputs altered between tries, so the kit is read once: at ff the search took 11.0 minutes against 9.4 for separate runs, and at ss 3.7 against 3.0 (signoff sim loop, and the CI run of b1897d8). Reverted.
4. A 40 ps maximum step outside the jitter window, with PWL breakpoints every 10 ps inside it: on a test deck each breakpoint cost about four steps, so the window would take more points than a plain 10 ps maximum step. Not used.
5. The logic's reset and its first SETUP cycles run on the co-simulation wrapper's own clock before the macro's first clk_div8 edges, and the wrapper hands the logic to clk_div8 while it is low, so RELEASE still starts on the macro's own clock edge (18.5 ns at tt instead of 114.5 ns). The phase step moved from 332 to 216 ns, about 40 ns after lock at tt and ff (60 ns before), and the run from 402 to 286 ns. vctrl at the release was 1.1 mV from its value after the full SETUP at tt (1453.9 against 1455.0 mV).

The tt loop simulation took 33 minutes in the CI run of 536e8c3 and 39 minutes in that of b1897d8 with the same number of time points. Eight copies of a 30 ns loop deck run at once took 131 to 140 s each against 101 to 120 s for one alone, so part of the spread is the load of the other benches.

The whole .ci/run of 40b6010 on a clean clone took 60.6 minutes and 159.5 CPU-minutes on 8 cores, with about 34 000 time points in the tt loop. Its first 15 minutes shared the machine with one other loop simulation. The pfd_cp bench and its fault came in with it (about 10 CPU-minutes), so the budget is still missed by about 10 CPU-minutes. Open.

## Lock at full current

Lock now needs two good audits in soft mode and four at full current, so
the earliest lock comes 192 ns after release instead of 128 to 160 ns. The
phase step moved from 216 to 290 ns and the run from 286 to 362 ns, which
leaves room for one bad audit at full current (ff declared lock at 224 ns
after release) and 30 reference cycles after the step for the settling
figure. The whole .ci/run of 7d20200 took 94.4 minutes on 8 cores and 247.4
CPU-minutes, with the loop bench at 63, 51 and 81 minutes at tt, ss and ff.
Its first 15 minutes shared the machine with a second run, which was
stopped. A step 48 ns after the earliest lock and a run of 326 ns would save
about a tenth of the loop's time and still allow one bad audit; it was not
tried in this run.

## The drawn line and the supply network

The .ci/run of daaee7c on a clean clone took 123.8 minutes on 8 cores and
316.4 CPU-minutes, with up to five design simulations sharing the machine.
The line's configuration ran first for about 21 minutes (its delay_line
bench took 6, 9 and 13 minutes at ss, tt and ff on the extracted line), then
the main configuration for 93 minutes, of which the loop bench at ff took 93
(68 at tt and 54 at ss), and then its faults for 15 minutes. The ff loop
bench took 81 minutes in the run of 7d20200 on the schematic with an ideal
supply. `make signoff` now starts the line's configuration beside the main
one, which takes its 21 minutes off the wall time; that form was checked
with stand-in commands for the exit status and with two short `signoff run
--only` calls at once, not with a whole run.

The landing's own CI run of 4dfba57, with both configurations side by side,
passed in 110.5 minutes, close to CI's 120-minute stop. The loop bench now
starts the corner's characterisation in the background and waits for it only
before the model's run on the phase step, which is the only part that reads
it. The loop deck is the bench's longest part, so the characterisation (part
of the model bench's 9 to 11 minutes a corner) leaves the loop bench's wall
time at no extra CPU time. The change was checked with a stand-in script for
the exit status of the background job (a failed characterisation fails the
bench, an early error stops it), not with a loop run before the whole run.

## Priorities inside a whole run

A whole run starts every bench at once, so the loops' DETECT and VERIFY decks
shared the machine with about twenty simulations in its first minutes: in the
.ci/run started on commit 07e2040 the ff DETECT deck took 10 minutes and the
first VERIFY deck 8 (3 and 3 in the run of daaee7c), and the ff loop deck
began 31 minutes into the run. The benches that run beside the loops (model,
ripple, jitter, spine_glitch and the loop bench's own characterisation) now
lower their priority (nice 10), so the loops' decks lead. In the run started
on fd9a4d1 the ff DETECT deck took 6 minutes and the loop deck began 24
minutes in. That run also carried the retimed mux, whose enable registers
made every loop deck far slower (doc/notes/spine-tap-change.md, section 5),
and it was stopped. Neither run ended, so no whole-run time stands for the
tree as it is.

## The two runs

The loop bench now runs the specification's two runs in place of the whole
acquisition on transistors: the corner's characterisation beside DETECT and
VERIFY on transistors, then the settling run beside the transistor run
started in lock (85 ns at 500 MHz, 32 paired edges after the entry). The
characterisation gates both runs, since the transistor run's vctrl preset is
the model's lock point, so it no longer runs at a lower priority. The times
below come from `signoff sim signoff/colvane.toml loop --corner
tt_027C_1v80` on the working tree over bb889ed (retimed mux, extracted line,
supply network), on a machine shared with up to a dozen other simulations.

| Part | First run (CPU min) | Second run (CPU min) |
|---|---|---|
| DETECT and two VERIFY decks | 9.2 | 7.4 |
| Characterisation | 7.6 | 6.4 |
| Transistor run | 16.9 | 17.4 |
| Settling run | 3.6, failed in its fits | 7.4 in its fits, then its deck |

The first run took 40.9 minutes of wall time and 37.5 CPU-minutes, its
characterisation at nice 10 for 23.8 minutes of wall time; the settling run
failed in its first fit deck, so the bench failed. In the second run DETECT
and VERIFY took 7.4 minutes of wall time, and the transistor run started
7.4 minutes after the bench. The transistor deck held 12 845 to 12 913 time
points over 85 ns (about 6.6 ps a step against its 10 ps maximum) and took
14.3 to 17 minutes of transient on one thread, about 11 s a simulated
nanosecond.

At 250 MHz at ff_n40C_1v89 (`signoff sim signoff/colvane.toml loop_250_ff
--corner ff_n40C_1v89`) the bench took 43.6 minutes of wall time. DETECT and
the one VERIFY on tap 10 took 10.2 CPU-minutes, the characterisation 9.8,
and the transistor run 32.9 for 168 ns and 22 017 time points (20 ps maximum
step). Its settling run failed in its fits after 3.5 minutes.

A whole corner of the loop bench therefore costs about 31 CPU-minutes
before the settling run's own deck, against 54 to 93 for the whole
acquisition, and its longest chain is DETECT and VERIFY followed by the
transistor run, about 25 minutes on an unloaded thread.

## The settling run from RELEASE (review item R40)

CI's run of 4f64e8a on a clean clone did not end within its 7200 s. In the
whole run of d98b86e on this kind of machine (8 cores) the settling run had
taken 57.2 and 65.4 CPU-minutes of transient at tt and ss, and at ff it had
not ended after 68; 178.5 of its 410 ns were the logic's DETECT and VERIFY
on the fitted line (VERIFY tried taps 7, 8 and 7 at tt, 48 ns a try), which
the bench's DETECT and VERIFY runs on transistors had already decided. The
ff search on transistors ran one DETECT and four VERIFY decks one after
another (27 CPU-minutes on the loaded machine).

Solver settings were tried first on a copy of the tt settling deck stopped
at 30 ns (tree of d98b86e, four to six other simulations on the machine),
against the deck as it is (178 s, 5145 time points):

| Setting | CPU s | Largest spine-edge change (ps) | Taken |
|---|---|---|---|
| reltol 2e-3 | 150 | 1.25 | no |
| reltol 3e-3 | 133 | 1.81 | no |
| bypass 1 | 158 | two spine edges lost | no |
| method gear | 234 | 0.61 | no |
| no largest step (10 ps now) | 200 | 0.99 | no |
| sparse in place of KLU | 177 | 0.00 | no |

None saves more than a quarter, and the two that save most move the spine's
edges by more than a picosecond, against the 4 ps of the settled test.

The settling run now starts from reset with the tap and code of the bench's
own DETECT and VERIFY runs written as presets, and the logic enters RELEASE
through release_entry (18.5 ns at tt instead of 178.5 ns), with vctrl at
vtop after its SETUP cycles as after a search. The fit runs as soon as the
characterisation has ended, beside DETECT and VERIFY; the VERIFY decks run
in pairs (the tap tried and the one above it), which keeps the search's
outcome and halves its wall time at ff; and the characterisation runs its
pump deck beside its line deck (297 against 323 s of wall time at tt,
the same figures). `signoff sim signoff/colvane.toml loop --corner C` on the
tree of 5c18b7d less the pairs and the characterisation change (three
corners side by side, up to seven simulations on 8 cores):

| Part (CPU minutes) | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| DETECT and VERIFY (one after another) | 9.1 | 8.2 | 22.9 |
| Characterisation | about 6.5 | about 6 | about 8 |
| Fit | 7.0 | 8.0 | 9.8 |
| Settling run | 34.7 | 38.2 | 38.2 |
| Transistor run | 17.8 | 13.7 | 23.4 |

The settling figures match the run from reset within 0.1 ps at tt and
within 2.5 ps at ss (lock declared 192 ns after release at both, lock_error_max
11.40 and 20.82 ps, handover excursion -11.40 and -32.43 ps).

At ff the settling run locked on tap 10, code 7, 192 ns after release, with
lock_error_max 6.02 ps and settled 1 (the run from reset had not ended in
the whole run of d98b86e). The bench took 49 minutes of wall time at tt; at
ff its settling run began only after the four VERIFY decks, 23 minutes in,
which the pairs now shorten.

### The whole run of 3fe56e7

.ci/run on a clean clone of 3fe56e7 (empty HOME, 8 cores) passed in 94.6
minutes of wall time and 523 CPU-minutes (user and system time of the whole
run, /usr/bin/time). A loop_250_ff bench at nice 19 shared the machine for
most of it. CPU minutes of the command benches as they printed them:

| Bench | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| loop: characterisation | 6.4 | 5.8 | 8.7 |
| loop: DETECT and VERIFY | 10.6 | 9.6 | 24.8 |
| loop: settling fit | 7.0 | 8.1 | 9.4 |
| loop: settling run | 43.3 | 47.2 | 51.7 |
| loop: transistor run | 18.7 | 14.4 | 29.0 |
| model: characterisation decks | 6.9 | 6.1 | 9.5 |
| jitter | 43.4 | | |
| ripple | 33.6 | | |

The loop bench took 295 of the 523 CPU-minutes; the rest (about 128) went
to the model's sweeps, spine_glitch, the deck benches, the line's
configuration, the faults and the build, which print no CPU time of their
own. The settling runs took 20 to 35 % more CPU time than the same decks run
three at a time (34.7, 38.2 and 38.2), and the ff search 24.8 against 22.9:
the first half hour held 15 to 20 simulations on the 8 cores. The ff chain
was the run's longest: DETECT and two pairs of VERIFY decks for 24 minutes
of wall time, its settling run for 52, then the faults, whose model run at
three corners one after another took about 15 minutes. The whole run is
still over the 150 CPU-minutes and the 45 minutes aimed at (signoff/pending,
ci-budget).

### The landing run of 2832a04

The landing machine's run of 2832a04 ended after 6118 s with exit code 2:
SIGNOFF FAIL, with the spec group failed on more than its open items and the
fault pump_reference_double_width reported as unable to catch anything,
because spec:bandwidth_high failed without it. The part of that run's output
that was kept holds the spec group's notes (the two stretch rows, jitter met
at 0.9962 ps rms and ripple missed at 25.322 ps pp), the faults group and the
line's configuration, and no line of a failed row, so the failing corner is
not known. The model's three figures at
ff_n40C_1v89 in the whole run here and in `signoff sim` (bandwidth 2.679 to
4.642 %) are far inside the row, so a model run that printed nothing is read
as the cause, not a changed figure. The model bench ran at nice 10 under a
45-minute limit: for the first 50 minutes of a whole run the loop benches
and the deck benches keep every core busy at normal priority, and a
niced process gets about a tenth of a core there, so its characterisation
(about 10 CPU-minutes at ff) can outlast the limit on a slower machine.

Fix: the model, jitter and spine_glitch benches run at normal priority, and
only ripple (130-minute limit, its figure a stretch row) stays at nice 10.
To give the time back, the characterisation runs its edge and PFD decks
beside the pump and line decks, since they need only the bias deck's
figures, and its line_lag and path decks beside each other after the line
deck; at ff (`signoff sim signoff/colvane.toml model --corner ff_n40C_1v89`,
two other simulations beside it) the decks took 155 s of wall time against
190 s for the one-by-one order, with a parameter file identical to the byte
and the same model figures (lock_cycles 258, bandwidth 2.679 to 4.642 %).
The loop bench's search runs up to four VERIFY decks at a time, from the
tap tried upwards and below any tap already rejected, so the ff search
(taps 7 to 10) takes one round of decks after DETECT instead of three; on
stand-in decks for nine detect and pass cases the search ends on the same
tap as the one-at-a-time walk. The ripple bench keeps pairs.

### The whole run of e852c68

.ci/run on a clean clone of e852c68 (empty HOME, 8 cores, no other work on
the machine) passed in 35.7 minutes of wall time and 205.9 CPU-minutes:
SIGNOFF OPEN colvane with only relock_steps_model at ss (36) and
model_agreement at ss and ff (41.52 and 37.93 %) failing, both on the open
items, every fault caught, SIGNOFF PASS colvane_line. Every figure of the
run of 3fe56e7 came out the same, and the flow rows were met (0.5885 and
0.1827 ns, no violation). CPU minutes of the command benches as they
printed them:

| Bench | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| loop: characterisation | 2.7 | 2.4 | 3.5 |
| loop: DETECT and VERIFY | 7.2 | 6.6 | 11.4 |
| loop: settling fit | 3.7 | 4.2 | 4.4 |
| loop: settling run | 13.4 | 14.6 | 16.0 |
| loop: transistor run | 6.9 | 5.5 | 8.6 |
| model: characterisation decks | 2.7 | 2.4 | 3.5 |
| jitter | 15.9 | | |
| ripple | 10.5 | | |
| flow (no corner) | 9.1 | | |

The same decks took about a third of the CPU time that they took in the
run of 3fe56e7, so most of the gain is the machine, not the changes above.
The ff search, which held three rounds of VERIFY decks, took 648 s of wall
time with its four decks side by side, and the faults took 286 s. The flow
took 10.8 minutes of wall time on its two cores, against its 20-minute
limit. On a machine three times slower the ff chain (search, settling run)
would take about an hour and the whole run about 100 minutes on 8 cores,
so the CPU budget stays open (ci-budget).
