# PFD and pump bench: undecided search from a noisy charge reading

The first 20-sample run of the pfd_cp bench (`signoff sim signoff/colvane.toml pfd_cp --corner tt_027C_1v80 --samples 20`) failed samples 16 and 19 with "search undecided after 6 trials". The net charge came from `meas tran integ i(Vmeas)` over the printed time points, which do not resolve the pump's current spikes, so two trials 0.05 ps apart differed by up to 0.2 fC (about 1.5 ps) in either direction. The secant step then took its slope from two such trials and wandered.

The charge is now read from a charge meter, a current-controlled source that copies the ammeter's current onto 1 pF, so the simulator's own step control covers the integral. The noise fell to about 0.02 fC at the nominal point and up to 0.06 fC with mismatch. A secant step now takes a new slope only from two trials more than 5 ps apart, and the tolerance is 0.1 fC a cycle. The next 20-sample run passed with three trials in every sample.
