# Characterisation: short pump windows overstate I_up near the low rail

The first pump deck averaged each current over 0.2 ns, 0.2 ns after the switches moved, as
the charge_pump bench does. At tt_027C_1v80 with the quarter current and vctrl at the
rail_lo trip (933.7 mV) it gave I_up = 8.48 uA against I_dn = 6.63 uA, a 28 % mismatch.
Windows of 2 ns from 1 ns after switching gave 6.81 and 6.75 uA: at a few microamps the
switch nodes take most of a nanosecond to settle, and the short window caught that transient.
A separate DN-alone window is worse still, because the idle UP current then charges the
replica node and the trim raises I_dn by 40 to 70 % within 2 ns at full current above 1.2 V.

The pump deck now holds both switches on for 1.4 ns and then UP alone for 1.4 ns, and
averages each over 0.5 ns from 0.8 ns after switching, which comes within 1 % of the
2 ns figures at the trip and at 1.23 V. I_dn is taken from the both-on window, where the replica node
floats and holds its trim.
