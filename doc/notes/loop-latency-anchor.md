# Loop: a dropped spine edge read as a lock at two periods

The first co-simulated loop at ss_125C_1v71 printed latency_periods = 2 and a
latency of 3973.5 ps in the final window, while the logic held lock on tap 3
with vctrl at 1217.6 mV. In SETUP the logic had moved the mux from its reset
tap 7 (about 2.74 ns) to tap 3 (about 1.8 ns), so one reference edge never
reached the spine (a 3 ns gap at 130.8 ns), and colvane-measure pairs edges by
count from the start of its file.

The bench now measures latency on a copy of the run that starts 25 ps before
the first reference edge after the release that led to lock. VERIFY leaves the
spine edge at least t_gv ahead of that reference edge, so the first spine edge
in the copy is its own. The same run then read 1976.4 ps and one period.
