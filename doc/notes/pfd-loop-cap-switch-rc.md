# Loop capacitor: section switch resistance near mid-range

The sections are switched at the plate on vctrl, as an off section's plate must be held at vtop. Near vctrl = 1.1 V the NMOS half of the transmission gate sees little gate drive (with body effect) and the PMOS half is weak as well, so with 6 um lvt devices per 80 fF unit the resistance is 950 ohm per unit and the section RC is 105 ps, against 23 ps at the low rail. Each unit's switches also add about 23 fF on the plate and as much on vctrl.

Meeting 20 ps would need about five times wider switches, which adds more parasitic capacitance to vctrl than the sections themselves. Switching each section at its ground plate with an NMOS gives about 8 ps and almost no parasitic on vctrl, but then an off section's plate floats instead of sitting at vtop. This choice is left open.
