# Crossing ff_n40C_1v89_rc_high: the settling run declares no lock

`signoff sim crossings/crossings.toml loop --corner ff_n40C_1v89_rc_high` (ff
devices, -40 C, 1.89 V, res and cap high) exited with status 1 after
55 minutes, because its settling run failed with "the logic declared no lock
by 4.02E-07 s". signoff then took no figure from the bench, and every loop row
reads not measured.

DETECT captured every tap on transistors, VERIFY accepted taps 7 to 10, and
the search ended on tap 10 with code 7. The settling run (line, converters and
div8 behavioural, fitted within 1.1 ps on the taps and 3.2 ps on the
receiver) was released
at 18.4 ns from vctrl near vtop (1523 mV). The first PFD pulse was DOWN, but
from 18 to 40 ns UP was high for 15.3 ns and DN for 2.6 ns, and vctrl ran to
1.83 V, above the rail_hi trip of 1610 mV, and stayed there. The logic went
back to SETUP at 178.4 ns and released again at 242.4 ns. The second release
pulled vctrl down towards 1.28 V, soft fell at 338.4 ns, and the run ended at
402 ns with locked low.

The transistor run, started in lock at the model's lock point (1270.6 mV) with
the reference 100 ps late, locked at one period and printed
static_phase_error_ps 4.287, dj_pp_ps 1.746, power_mw 8.972 and
settling_error_pct 15.02, which signoff does not judge because the bench
failed. Its power is above the specification's 8 mW, which is set at the
typical corner only.

The first release's pull in the wrong direction, with the first pulse DOWN and
UP dominating after it, was not explained from the saved waveforms, which
hold ref_in, spine_fb, UP, DN, vctrl and the logic's soft, locked and startb
only. The fixed length of the settling run, 402 ns,
leaves no room for a restart. No circuit or bench was changed.
