# Tap converter: delay set by the bias current

The converter is a PMOS lvt pair with an NMOS mirror load, followed by a shared inverter and separate drivers for the mux and the latch. Driven from tap 7 of the line at tt, its delay from the differential crossing to the mux input is 385 to 391 ps at 500 MHz (vctrl 1.25 to 1.6 V) and 435 ps at 250 MHz with vctrl at 1.0 V, against a budget of 120 ps. It is 520 to 570 ps at ss_125C_1v71 and 290 to 330 ps at ff_n40C_1v89. The ten converters draw 1.16 to 1.21 mW at 500 MHz and tt, against 1.2 mW, and up to 1.41 mW at ff_n40C_1v89.

The mirror output swings from 0 V to the tail voltage, about 1.6 V, and a tail of about 20 uA slews it at 7 V/ns, so it needs 80 to 110 ps to reach the inverter threshold. Each inverter behind it then sees a slow ramp and takes 50 to 80 ps instead of the 35 to 40 ps it needs with sharp edges. Three inverters driving the mux load take 116 ps even from an ideal step.

Doubling the tail current saves only 30 to 40 ps and costs 0.3 mW. The outputs and their routes alone (mux gate, 15 fF route, latch pin, 10 fF route) take about 0.55 mW for ten at 500 MHz, so the power budget leaves about 20 uA of bias per converter. The following were tried at the same power and were slower: a push-pull mirror output, diode loads with cross-coupled pairs, a continuous-time latch fed by the pair, a keeper on the mirror node and diode clamps on it.

Meeting 120 ps needs either about three times the bias current, which would take the ten converters to about 2 mW, or a bias input so that a tail current source can replace the triode device. Until the budgets are settled the converter delay must be carried in the fixed delay t_f.

Fixed by a bias input: the converter's tail is now half a cell tail on the line's vbp, with a three-stage taper to out and lat (doc/notes/tap-convert-tail-bias.md). t_f is 606, 775 and 486 ps at tt, ss and ff, and the ten converters draw 1.76 mW at tt.
