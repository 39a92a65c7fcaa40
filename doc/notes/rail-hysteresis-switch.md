# Rail detector: low hysteresis switch hardly conducting

The low comparator's hysteresis came out at 3 mV instead of the intended 12 mV. The switch
that shorts the hysteresis resistor was an NMOS with its source near 1.04 V and its gate at
vdd, so it saw 0.76 V of gate drive against a threshold raised to about 0.75 V by body
effect, and stayed nearly off in both states.

The switch is now an lvt PMOS (W = 8 um), driven by its own inverter so that the output
stage and the switch gate do not share a node, across a 2 kohm resistor. The hysteresis is
10 to 15 mV over the three corners. The high switch already was an lvt PMOS at vtop, with
1.4 V of drive.
