# Logic bench: a reference stop in lock leaves locked high

During a 1 us stop the last fb edge leaves DN on and vctrl falls to 0 V. When the reference returns, the first edges die in cells slower than t_slow, so no fb edge ends the UP pulse, and the full pump current lifts vctrl above the rail_lo release within about four reference cycles. That is sooner than the two clk_div8 edges on which a rail must be seen, so no loss by rail_lo is counted. Once edges come back the audits read good windows. locked stays high through the stop and the recovery, although no fb edge comes for the whole stop, and the loop returns to one period without a restart. R9 expects the lock to drop and the sequence to restart on rail_lo, and R19 a relock for a second stop to fall into. Neither happens.

The logic bench's scenarios reference_stops and second_stop_in_relock (typical parameter set, 500 MHz, tap 6) showed it: vctrl was 0 V at the end of each stop and 1142 mV four reference cycles after the return, no loss was counted, and the latency was one period 256 cycles later. With the reference returning at 250 MHz the loop does lose the lock and relocks on tap 10 (scenario stop_resume_250).

Once the start gate held the PFD in reset while rail_lo is high, vctrl stayed near the rail_lo trip through the stop, and rail_lo restarted the sequence when the reference returned. reference_stops, stop_resume_250 and second_stop_in_relock then passed, but locked still stayed high for the whole stop, because the logic stops with clk_div8.

Closed by the stop detector on pclk (Colvane control logic, section 7). In scenario stop_while_locked (typical set, 500 MHz, eight 1 us stops, one at each clk_div8 phase of the last reference edge, and stops of 200 ns and 10 us), locked fell at most 110.0 ns after the last reference edge, STATUS read locked 0 and stopped 1 during each stop, and each stop counted one loss and relocked with no_fit low.
