# delay_line: the end of the 500 MHz sweep read as t_slow

The delay_line bench printed t_slow_500_ps as the last point of its 50 mV
sweep from vtop towards V_lo. At ff_n40C_1v89 that point (255 ps at 1.021 V)
still carried full swing, and no lower point was simulated, so 255 ps was a
lower bound, not the swing limit. The line_step bench at ff, which searches
vctrl by bisection, finds t_slow(500 MHz) = 337 ps at 949 mV, and a line held
at the 300 MHz lock of tap 10 (274 ps cells) carries every edge after a step
to 500 MHz.

Fix: the delay_line bench prints t_slow_500_ps only when its sweep ends on a
dead point, and otherwise prints the last live point as t_slow_500_above_ps
with a note. The model takes t_slow at 250, 375 and 500 MHz from the
characterisation, which searches for the limit.
