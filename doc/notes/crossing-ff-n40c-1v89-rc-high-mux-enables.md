# Crossing ff_n40C_1v89_rc_high: every mux leg starts enabled in the receiver and driver benches

`signoff sim crossings/crossings.toml in_buffer` and `... out_buffer --corner
ff_n40C_1v89_rc_high` (ff devices, -40 C, 1.89 V, res and cap high,
schematic) both exited with status 1. In each bench the measures that trigger
on mux_out or spine_fb found no edge ("in_buffer measure failed", "out_buffer
measure failed").

Both benches feed one tap (ph7, through tap_convert) into tap_mux with sel7 high
and every other tap and select tied to vss. A copy of each generated deck, with
measures of the eight enables added, gave en3 to en10 all at 1.89 V after the
operating point, where only en7 may be high. With eight legs on, ph7 is shorted
through its transmission gate to seven grounded taps, and mux_out swings only to
58 mV. The enable registers of taps that never toggle never clock, so they hold
the state the operating point gave them. The tt_027C_1v80 deck of the
out_buffer bench, probed the same way, gives en7 at 1.79 V and every other
enable at 0 V.

The register's design relies on the operating point starting every unselected
leg off. At this crossing the gmin-stepping operating point ("Dynamic gmin
stepping failed", then true gmin stepping) lands in the other state. The same
two benches fail the same way at the signoff corners ss_125C_1v71 and
ff_n40C_1v89 on this tree (`signoff sim signoff/colvane.toml out_buffer
in_buffer --corner ss_125C_1v71`, and the same at ff_n40C_1v89), and pass at
tt_027C_1v80 and at the other three crossings. The enables were probed at the
crossing and at tt only, so the failures at the signoff corners are read from
their failed measures, which are the same. CI does not run either bench,
because no row uses them. In the loop every tap toggles, so the registers are
clocked and the loop benches are not affected.

No circuit or bench was changed. The mux has no reset of its enables, so a
bench that ties taps low depends on the operating point.
