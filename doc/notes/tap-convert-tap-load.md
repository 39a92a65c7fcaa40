# Tap converter: heavier load on inp

The input inp now drives the pair device and the pull-down on b, which swings from rail to rail against it, so the Miller capacitance of both falls on the tap. The tap_convert bench reads 2.3 to 2.7 fF on inp against 0.9 to 1.1 fF for the old converter. inn drives the diode side, whose swing is small, and was not measured.

The line's t_min in the characterisation rose from 160.0 to 167.2 ps at tt and from 257.3 to 267.7 ps at ss_125C_1v71. At ss tap 4 still fits at 500 MHz (775 + 4 x 267.7 + 138 = 1984 ps), so this is left open. A lighter inp load needs the pull-down on b moved off the high-swing node, or a cascode on b.
