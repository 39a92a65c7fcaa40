# pfd_cp bench: the search range ended below the fault's offset

## Failure

In the whole run of commit 7d20200 the fault pump_up_gate_long (the UP
steering PMOS drawn at l=0.5) made 15 of the 20 mismatch samples read 237 to
288 ps, but the search of the other 5 stepped beyond its 300 ps range and the
bench stopped with an error. The row then gave no figure, so the fault did
not turn it from pass to fail and the faults group failed.

## Cause

The range was set for the offsets of the trimmed pump (within 140 ps with
the fault). The untrimmed pump with the long UP gate loses more UP charge,
so its zero-charge skew lies further out, and the secant search needs more
room and more trials.

## Fix

The search may step to 700 ps, which keeps the third reference edge's
pulses inside the 3.0 to 5.0 ns window, and takes up to eight trials. With
the fault all 20 samples now read 237 to 340 ps, and without it the figures
are unchanged (18.3 ps worst, sample 12), both from `signoff sim
signoff/colvane.toml pfd_cp --corner tt_027C_1v80 --samples 20`.
