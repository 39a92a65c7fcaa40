# PFD and pump bench: operating point left the PFD half set

The pfd_cp bench holds vctrl with a source and starts in lock rather than through the start sequence, because the first DOWN pulse after startb rises moves the pump's replica node far enough to need about 150 ns of trim. The first deck set the start state with `.nodeset`, but the operating point needed gmin stepping and the nodesets were lost: the UP side's evaluate node sat at 0.85 V between its keepers and DN was high at t = 0.

The start state is now forced with `.ic` on up_hold and on both evaluate nodes, which the transient's operating point holds and then releases. Every trial checks that up_hold, UP and DN start low and fails otherwise.
