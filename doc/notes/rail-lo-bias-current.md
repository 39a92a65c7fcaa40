# Rail detector: slower rail_lo after the trip moved down

The low comparator takes its tail and second-stage sink from lo_ref. Once the constant-gm
reference lowered the trip, lo_ref fell by 35 mV at tt and by 75 mV at ff_n40C_1v89, and the
tail current with it. In the rail_detect bench (`signoff sim signoff/colvane.toml rail_detect
--corner CORNER --samples 0`) the response to vctrl falling through the trip at 10 mV/ns grew
from 2.00 to 2.37 ns at tt and from 1.78 to 2.25 ns at ff, and the hysteresis at ff fell from
13.8 to 9.6 mV.

The tail is now four load copies (about 31 uA at tt, 25 uA at ff) and the sink two copies at
0.8 um (about 10 uA), and the hysteresis resistor went from 2.4 to 2.9 kohm. The table below
gives the rail_detect bench before and after the change of reference.

| Corner       | Design   | Response (ns) | Hysteresis (mV) | Supply idle / rail_lo (uA) |
|--------------|----------|---------------|-----------------|----------------------------|
| tt_027C_1v80 | resistor | 2.00          | 13.0            | 35.1 / 37.8                |
| tt_027C_1v80 | gm loop  | 1.71          | 16.2            | 65.2 / 69.4                |
| ss_125C_1v71 | resistor | 2.40          | 11.1            | 29.0 / 31.1                |
| ss_125C_1v71 | gm loop  | 1.84          | 19.5            | 70.4 / 72.1                |
| ff_n40C_1v89 | resistor | 1.78          | 13.8            | 42.4 / 46.0                |
| ff_n40C_1v89 | gm loop  | 1.64          | 13.1            | 59.6 / 65.3                |
