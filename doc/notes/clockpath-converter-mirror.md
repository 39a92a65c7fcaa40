# Tap converter: mirror node recovery

The first converter took its output from the mirror node and drove the mux through one inverter. Its rising delay was 600 ps and its falling delay 350 ps, so the duty cycle was 37%.

When the mirror node rose, the tail node followed it, and the pair device held at vctrl conducted again, so the mirror kept sinking current against the rising edge. The falling edge was fast because the diode node charges quickly.

The tail was shortened to 0.3 um so that it sits deeper in triode, the shared inverter was sized for equal rise and fall delay, and the output stages were split from it. The duty cycle now stays within 2% of the line's own.
