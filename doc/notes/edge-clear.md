# Edge detector: the resynchronised arm was too slow to clear the latches

The resynchronising flop drove the clear inputs of fifteen flops, twelve samplers and the fb gate directly. Its edge took more than 500 ps, so the outputs were still high half a period after arm had been resynchronised low, and the rising edge came close to the opening ref_aux edge.

arm_s now drives a two-inverter buffer, and the buffered signal (armed) clears, enables and opens the window.
