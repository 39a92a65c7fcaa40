# Tap converter: a bias tail alone gained little

The first step put a PMOS tail on the line's vbp in place of the triode device and kept the mirror and the two inverters behind it. On the characterisation's path deck (tap 3 at vtop, 500 MHz, tt) a quarter of a cell tail took the delay to the mux input from 392 to 319 ps, and half a cell tail only to 284 ps.

The time went to the mirror output, which needed about 100 ps to reach the inverter threshold, and to the two inverters behind it. The output inverter drove the selected mux at a fan-out near 10 and took about 100 ps alone.

The converter now has three stages at a fan-out near 4, with the pair inputs swapped so that out keeps its sense. The sharper mux edge also saves about 40 ps in out_buffer. With this chain a tail above a third of a cell tail moves only the falling edge.
