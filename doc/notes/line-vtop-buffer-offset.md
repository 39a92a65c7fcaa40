# vtop buffer: systematic offset of a five-transistor follower

The first vtop buffer was a five-transistor OTA in unity gain, with its output taken at the PMOS mirror. At the output the mirror device sat at about 0.35 V source-drain voltage while the diode side sat at its full V_SG of about 1.2 V, and the weak PMOS forced the input pair close to triode. vtop settled 100 mV below its reference at tt.

The buffer is now a current-mirror OTA. The input pair works into lvt PMOS diodes, and vtop is driven by a PMOS mirror of gain three and an NMOS sink mirror of the same gain, so the output stage alone sees the 0.35 V headroom. The remaining offset is about 30 mV at tt, and the resistor ratio of the reference was set with the buffer in place to put vtop at VDD - 0.35 V.
