# Tap converter: slow mirror recovery at ss

A mirror ratio of 2 took the rising delay to the mux input at tt from 283 to 227 ps, but the falling delay at ss_125C_1v71 grew to 524 ps, and to 660 ps at the middle vctrl (path deck, 500 MHz). Once its pair device turns off, the mirror diode discharges only through itself, and the lvt device whose gate sits at the tap's high level (1.38 V at vtop at ss) still conducts at 125 C, because the tail node rises to vdd. A regular-Vt pair stops the leak but takes 460 ps at ss.

The mirror stays at a ratio of 1 and each mirror node has a minimum NMOS to vss gated by a tap. The one on the diode node (gate inn) empties the diode as inn rises, and the one on b (gate inp) pulls b down as inp rises. At ss the rising and falling delays became 332 and 422 ps. Each device adds about 3 ps to a line cell through the tap load.
