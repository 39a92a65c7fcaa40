# Crossing ff_125C_1v71: line_slow_end missed on the extracted line

`signoff sim crossings/crossings_line.toml delay_line --corner ff_125C_1v71`
(ff devices, 125 C, 1.71 V, res and cap low, extracted line, capacitance only)
printed "row line_slow_end, missed: 375.112 ps (at least 400)". The
specification's line must span one 4 ns period at 250 MHz at every corner, the
fast corner included, and the row holds the cell delay 50 mV above the rail_lo
trip to 400 ps for that.

At this crossing the rail_lo trip is 910.9 mV and vtop 1379.7 mV. The cell
delay is 160.5 ps at vtop, and t_max, at 960.9 mV and 250 MHz, is 375.1 ps. At ff_n40C_1v89 the same row
reads 410.3 ps with the trip at 863.5 mV (datasheet, range of the line), and at
ff_n40C_1v89_rc_high it reads 504.8 ps. Hot fast devices at the low supply
keep the cell fast down to the trip, and the trip sits 47 mV higher than at the
fast signoff corner, so the slow end of the range stops short. The model bench
was not run at this crossing, so its lock range at 250 MHz there is not shown.

No circuit was changed.
