# Edge detector: sense-amplifier samplers behind a gated clock

The first cut sampled the latches with sense-amplifier flip-flops on a clock gated from ref_aux. Through four gates the samplers decided about 250 ps after the closing edge. With the clock taken straight from the receiver by NOR gates, the tap samplers still closed 130 ps late at tt. At ss the NOR gate driving ten samplers rose so slowly that the precharge devices fought the tail, and the samplers settled the wrong way.

The samplers are replaced by arbiters. A close flop, clocked through a receiver equal to the fb one, rises on the closing edge, and a cross-coupled NAND pair for each output records whether its latch rose first. The arbiters need no clock, hold their state while both inputs stay high, and are cleared with the latches.
