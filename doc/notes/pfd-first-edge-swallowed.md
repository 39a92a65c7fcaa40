# PFD: first reference edge swallowed after the hold release

With a margin of 50 ps between the first fb edge and the next reference edge, the first UP pulse came one period late, so the reference edge was lost. The hold flop was clocked from the buffered fb and its output went through a driver, so up_hold fell 160 ps after the fb pin. The UP side's precharge stack also had the hold device at the supply end, and the two inner nodes had to charge through it before node a could rise. By the time ref_g rose, a was still low and the evaluation never happened.

The hold flop is now built like one PFD side, clocked by fb at the start gate's pin, and its evaluate node drives up_hold directly, so up_hold falls about 30 ps after the fb pin at tt. The reference pin carries a dummy of the flop's clock transistors. In the PFD the clock transistor now sits at the supply end of the precharge stack and the hold transistor next to node a, so the inner nodes are already high when the hold is released.
