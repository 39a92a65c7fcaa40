# Edge detector: TSPC output glitches set the arbiters

To save power, the clear input of the TSPC flop also cut the discharge path of its precharge stage. When the clear was released while the clock was high, the precharged node still read as a one, and the flop gave a one. The output stack had also been sized up for a short clock-to-Q, so on every rising clock with the input low it discharged before the precharge stage did, and the output pulsed. The sampled design never saw these pulses, but an arbiter latches the first rising input and kept them.

The cut is removed, and the precharge stage (1.2 um devices, stack of two) is now stronger than the output stack (1.0 um, stack of three), so the internal node falls before the output stage acts.
