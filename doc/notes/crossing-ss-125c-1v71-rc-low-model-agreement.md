# Crossing ss_125C_1v71_rc_low: model_agreement missed

`signoff sim crossings/crossings.toml loop --corner ss_125C_1v71_rc_low` (ss
devices, 125 C, 1.71 V, res and cap low) met every loop row but one: "row
model_agreement, missed on the schematic: 49.84 % (at most 20)". The transistor
run settled in 2.365 cycles with 185.89 ps passed and a residual centroid of
3.671 cycles, and the model in 1.186 cycles with 97.41 ps and 2.187 cycles.

The transistor run starts from the model's lock point (1265.1 mV) with the
reference 100 ps late (start_error_ps -95.82). It settles to -9.52 ps, while
the model settles to +1.29 ps, so the transistor run carries an offset of about
11 ps beside the step, and the charge it passes is nearly twice the model's.
This is the same form as the miss at ss_125C_1v71 on the open items list
(41.52 %), where the transistor run starts below the line's own lock. The settling run locked with lock_error_max 27.07 ps and ended
with settled = 0, also as at ss_125C_1v71.

No circuit or bench was changed.
