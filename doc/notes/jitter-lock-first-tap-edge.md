# Jitter: the lock search lost its spine edge behind the mux's registers

The jitter bench finds the path's lock vctrl from runs of 7.5 ns with vctrl
held, and compared the third rising pin edge with the third rising spine
edge. With the retimed mux (an enable register on each leg) the selected leg
comes on only at a falling edge of its own tap, so the tap edge of the first
pin edge never reaches the spine. At tt_027C_1v80 both guesses (1.30 and
1.34 V) then stopped with "a pin or spine edge is missing": each run held only
two spine edges, at 4.48 and 6.49 ns for 1.34 V, against pin edges at 0.50,
2.50, 4.50 and 6.50 ns.

The kick schedule counted spine edges the same way. Its edge 3 was the third
spine crossing of the lock run, and each kick's shift was read from the run's
crossing of the same number, so a held-back first edge would have read every
shift one edge early.

## Fix

The lock runs write the pin and spine waves, and the bench reads them with
the loop benches' shared readers. The spine edge of the third pin edge is the
first spine edge more than half a period after it, which holds for a path
between half a period and one and a half. The kick schedule takes that edge
as its edge 3, finds it among the reference run's spine edges by time, and
numbers the edges of every kick run from there.

benches/jitter.sh, run at tt_027C_1v80 with the header and netlist that
`signoff sim` writes for the corner (the extracted line, the other cells'
schematics, the retimed mux of commit 71c4cc5), then found lock at
1.3334 V with a path of 1999.1 ps, and the reference run's spine edge of the
lock edge was its second crossing, one fewer than the schedule's number. The
bench printed rj_rms_ps = 0.998 (tap_mux 0.118, cells 0.841), against 0.995
(tap_mux 0.067) with the mux without registers. It took 40.9 CPU-minutes and
23 minutes on two threads on a machine shared with about ten other
simulations.
