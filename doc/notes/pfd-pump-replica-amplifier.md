# Charge pump: replica amplifier headroom and unit ratios

The first pump showed I_up falling to 0.14 of I_dn at 1.75 V and a mismatch of 6 % at vtop. The trim amplifier's input pair had regular PMOS diode loads, which drop about 1.1 V, so the pair left saturation above about 1.2 V of common mode and the trim loop lost its gain. The loads are now lvt PMOS diodes (0.5 V drop), and a bleed source beside each load raises the gain three times.

A second error came from sizing the switched sources as one wide device: a 6 um NMOS gave 3.5 times the current of the 2 um unit, because the model bins by width. The sources and sinks are now repeated unit devices.

The remaining error is the amplifier's offset between the replica node and vctrl (10 to 50 mV). The charge held on the source and sink drains then moves onto vctrl at every switching, which appears as an offset of 15 to 30 ps at full current in the overlap test of the pump bench. A higher-gain amplifier would reduce it.
