# Loop: the whole transistor acquisition with the retimed mux

The main job (the whole transistor acquisition at 500 MHz, today's bench
acquisition) was run once at each corner on commit 71c4cc5, the first commit
with the retimed mux back in the design, as `signoff sim signoff/colvane.toml
loop --corner CORNER` (at that commit the bench was still named loop). The
three corners ran side by side at nice 5 on a machine shared with up to ten
other simulations. Their figures are given in the table below.

| Figure | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| Tap and code | 7, 4 | 4, 1 | 10, 7 |
| Lock declared after release (ns) | 192 | 192 | 192 |
| First DOWN pulse (ps) | 422.5 | 480.9 | 927.6 |
| Soft-mode error before the handover (ps) | -8.87 | -32.01 | -53.65 |
| Largest error from the handover to the step (ps) | -5.75 | -22.45 | 129.02 (see below) |
| lock_error_max (ps) | 4.29 | 9.46 | 129.02 (see below) |
| locked | 1 | 1 | 1 |
| latency_periods | 1 | 1 | 2 (see below) |
| static_phase_error (ps) | 3.60 | 8.66 | 4.24 |
| dj_pp (ps) | 1.534 | 1.786 | 1.638 |
| power (mW) | 7.808 | 5.981 | 9.111 |
| Settling, transistors and model (cycles) | 1.985, 2.103 | 2.066, 1.647 | not measured |
| settling_error (%) | 5.94 | 20.29 | not measured |
| Lock vctrl and vtop (mV) | 1336.5, 1448.7 | 1275.7, 1375.9 | 1275.7, 1521.5 |
| Wall and CPU minutes | 104, 95.4 | 84, 74.4 | 134, 127.4 |

At ss the model's settling misses the 20 % agreement by 0.29 % in this run,
with the transistor residual's centroid at 4.1 cycles against 2.6 in the
model (Design review, R35).

## The ff reading

At ff the bench read two periods of latency, and its handover, lock-error
and pre-step figures include the 100 ps step. The spine's rising edges in
the bench's latency copy were read again with `colvane-measure crossings`.
Their spacing is 1919 ps for the first pair and 2003 to 2035 ps while the
delay grows, then 2000 ps within 2 ps up to the step (2125 ps there) and
after it. No edge is missing after the first, so the loop held one lock
through the run. The first spine edge of the copy is an edge of the old leg,
which the retimed mux drops only at its own tap's falling edge after the
select has changed in SETUP. At ff the new tap leads the reference by
928 ps at the release, so that edge falls after the copy's start, and the
bench paired every spine edge with the reference edge after its own. The
latency of 4004.2 ps is then one period plus the loop's +4.2 ps error.

The fix is the bench's anchor, not the loop. Bench acquisition (the ported
script) anchors its copy the same way, so the reading at ff needs the anchor
moved past the old leg's last edge before the next run of the main job.
