# CI time: the transistor loop dominates the sign-off run

The whole .ci/run of b1897d8 took 171 CPU-minutes on 8 cores, against a budget of 150. About 140 of them are the loop bench: each corner's loop simulation holds 44 000 to 53 000 time points over 402 ns, because the jitter window needs a 10 ps step (200 steps a cycle at 500 MHz), and 105 ns of the run are the logic's SETUP after reset (reset synchroniser, four SETUP cycles and the first crossing of the register fields). DETECT and VERIFY add 3 to 9 minutes a corner, most of it at ff, where four taps are tried.

Tried so far, with the run that showed each result:
1. rail_detect bench: the clean and ripple sweeps now cross each threshold slowly only within 25 mV of it, so one run takes 20 to 44 CPU-seconds instead of about 4 CPU-minutes, and the nine runs of a sign-off (three corners, six mismatch samples) take 4 CPU-minutes instead of 33 (CI run of b1897d8).
2. Characterisation once a corner: benches/characterised.sh lets the model and loop benches share one characterisation under a lock, which saves about 2.5 CPU-minutes a corner.
3. DETECT and VERIFY in one ngspice session, with the logic's outputs altered between tries, so the kit is read once: at ff the search took 11.0 minutes against 9.4 for separate runs, and at ss 3.7 against 3.0 (signoff sim loop, and the CI run of b1897d8). Reverted.
4. A 40 ps maximum step outside the jitter window, with PWL breakpoints every 10 ps inside it: on a test deck each breakpoint cost about four steps, so the window would take more points than a plain 10 ps maximum step. Not used.

The tt loop simulation took 33 minutes in the CI run of 536e8c3 and 39 minutes in that of b1897d8, with the same number of time points (47 581 and 47 576). The cause of the difference is not known yet.

Open. The budget row stays on signoff/pending.
