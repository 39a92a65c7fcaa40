# Rail detector: low threshold below the working range of the cell

The first cut placed V_lo near 0.75 V at tt, one NMOS threshold plus 0.25 V, with a PMOS
input pair. A sweep of the delay cell at tt, driven by the replica bias, then showed a
100 mV output swing at vctrl = 0.75 V and no usable edges below 0.85 V. A rail_lo threshold
at 0.75 V would let the loop walk into a region where the line no longer carries an edge
before the detector asserts.

V_lo now follows the definition in "rail_lo threshold: a fixed margin above the load
threshold". It is the gate voltage of one copy of the cell's control load (W = 0.42 um,
L = 0.4 um) at 12 uA, 0.93 V at tt. The copy is fed from the supply through a
high-resistance poly resistor, so its current moves with the supply and the resistor
corner. The input pair became NMOS lvt because a PMOS pair has too little tail headroom
near 1 V at a 1.71 V supply.
