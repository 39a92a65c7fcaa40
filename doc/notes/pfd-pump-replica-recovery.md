# Charge pump: replica node run to a rail by a stuck PFD

In the first-DOWN testbench, a PFD left with UP on for 512 ns pulled vctrl down by 330 mV over the eight cycles after release. While UP alone was on, the sinks emptied the replica node, the trim loop drove the sinks to their minimum, and the source and sink drains then sat near ground. After release every pulse first recharged those drains from vctrl, and the replica node needed about 150 ns to come back.

A PMOS switch driven by setupb now ties the replica node to vctrl during setup, which always precedes a release, so the trim loop starts balanced. With it the same case ends within 15 mV of the others.
