# rail_lo threshold: a fixed margin above the load threshold

V_lo was first taken as the V_GS of a load-sized NMOS at 1 uA plus 0.35 V. At ff_n40C_1v89 this left the line too fast at V_lo + 50 mV (237 ps against at least 400 ps), because the cold fast load carries far more current at the same overdrive.

The cell delay follows the load current, so V_lo is now defined by current. It is the V_GS of a load copy (W = 0.42 um, L = 0.4 um) carrying 10 uA, the point where a cell's symmetric load, both devices at vctrl, carries about 20 uA. This puts V_lo at 0.90 V at tt, 0.95 V at ss_125C_1v71 and 0.86 V at ff_n40C_1v89, and rail_detect should build it the same way, from a load copy and a reference current.

The delay_line testbench now takes V_lo from rail_detect itself, by a
downward DC sweep of vctrl. rail_lo trips at 943, 935 and 931 mV at tt, ss and
ff, so at ff it sits about 70 mV above the load copy's 864 mV, and t_max there
falls to 309 ps against 400. The detector's reference current comes from a
resistor off vdd, which does not follow the load's threshold at the cold,
fast corner.

Fixed by feeding the load copy from a constant-gm current instead of the resistor (doc/notes/rail-lo-tracking-reference.md). rail_lo now trips at 901, 950 and 864 mV at tt, ss and ff, and t_max at ff is 430 ps in the characterisation of the model bench.
