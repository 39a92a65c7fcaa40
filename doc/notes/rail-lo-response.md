# Rail detector: slow rail_lo response

rail_lo also holds the PFD in reset, so vctrl stops near the low trip only if the low comparator
answers within about 3 ns. The first low comparator ran its pair, mirror and second stage at
1.5 uA with 2 um devices. Its first-stage output idles near vdd and must fall by about 0.7 V
before the second stage turns, which took 24 ns after vctrl fell through the trip at 10 mV/ns
(tt, rail_detect bench), and 16 ns in the ref_stop bench.

The pair now runs at about 18 uA (two load copies as its tail) with 0.5 um devices, the mirror is
1/0.5 um, and the second stage is a 0.6/0.5 um PMOS against a 7 uA sink, so lo_o1 carries little
gate. The first buffer is at minimum length. The lower gain of the short devices gives back about
1.5 mV of the switch's hysteresis, so the hysteresis resistor went from 2.0 to 2.4 kohm.

The testbench now finds each threshold in a coarse pass, crosses it at 10 mV/us only within
+-25 mV, and takes the response time from a 10 mV/ns fall through the clean trip. With the
trapezoidal rule at a 2 ns step the faster comparator rang at each snap and its kick read 0.72 fC,
against 0.06 fC at 0.25 ns. Gear integration reads under 0.1 fC from 1 ns to 5 ns, and the
testbench uses it at 5 ns.

The table below compares both designs in the same testbench (`signoff sim signoff/colvane.toml
rail_detect --corner CORNER`).

| Corner       | Design | Trip (mV) | Release (mV) | Hysteresis (mV) | Delay at 10 mV/ns (ns) | Supply idle / rail_lo (uA) |
|--------------|--------|-----------|--------------|-----------------|------------------------|----------------------------|
| tt_027C_1v80 | first  | 935.5     | 946.7        | 11.2            | 24.1                   | 17.3 / 18.1                |
| tt_027C_1v80 | now    | 934.8     | 947.8        | 13.0            | 2.00                   | 35.1 / 37.8                |
| ss_125C_1v71 | first  | 934.9     | 946.1        | 11.2            | 29.8                   | 13.6 / 14.4                |
| ss_125C_1v71 | now    | 934.6     | 945.7        | 11.1            | 2.40                   | 29.0 / 31.1                |
| ff_n40C_1v89 | first  | 931.2     | 943.5        | 12.3            | 19.3                   | 21.9 / 23.0                |
| ff_n40C_1v89 | now    | 931.8     | 945.5        | 13.8            | 1.78                   | 42.4 / 46.0                |
