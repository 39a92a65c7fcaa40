# Rail detector: spurious solution of the xhigh_po resistor model

The first divider and bias of the rail detector used sky130_fd_pr__res_xhigh_po_0p35. In a
mismatch run (tt_mm, seed 4) the high reference jumped to -664 V at the instant the
hysteresis switch closed, vtop was dragged 110 mV up through its 200 ohm source, and the
high threshold read 30 mV too high. The kit's xhigh_po body resistance carries a voltage
coefficient, 1 - bp2 + bp2 sqrt(1 + (bq2 V Efac)^2) with bp2 = -0.1228, which turns negative
once some tens of volts stand across a short resistor. A large Newton step at the snap
landed on that self-consistent but unphysical branch.

The divider and the bias resistor are now sky130_fd_pr__res_high_po_0p35, whose model is
linear. The same hazard applies to any xhigh_po resistor that sits in a loop with positive
feedback.
