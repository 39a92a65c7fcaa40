# Logic bench: clearing hold in lock loses the lock

Under hold the sequencer keeps arm low, so the edge detector clears its window latches while the sequencer waits in LOCKED. When hold clears, the frozen audit decides on d_k from a window that was never armed (at once if it was frozen in its decision step, one cycle later otherwise). d_k reads 0, which counts as a loss of lock, and the sequence starts again from SETUP.

The logic bench's scenario hold_cleared_in_lock (typical parameter set, 500 MHz, locked on tap 6, hold for 256 reference cycles) lost the lock once the hold cleared, with a loss count of 1. A short model run that set hold at each of the 16 reference-cycle phases of the audit cycle lost the lock at every phase.

Fixed: hold parks the audit step, so the first audit after hold only re-arms the window and judges nothing (skip_q in the sequencer). hold_cleared_in_lock passes.
