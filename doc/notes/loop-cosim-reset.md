# Loop: the logic's flops never left X in the co-simulation

With the logic's reset held low from its declaration and released at 100 ps,
before the first clk_div8 edge, every output of the logic stayed unknown in a
d_cosim run of the bench's wrapper on a pulse clock, and the dac_bridges drove
the macro's mode inputs to VDD/2. A variable initialised in its declaration
changes without an event in Icarus, so the asynchronous resets saw no falling
edge, and no clock edge came while the reset was low.

The wrapper now drives both resets low 10 ps after time zero and releases them
100 ps later, so every flop sees the falling edge. It also reports any unknown
output once the reset is released, and the bench fails on that report.
