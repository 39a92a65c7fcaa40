# Charge pump: slow recovery of the idle node after a long pulse

While one side of a PFD pulse is on alone, the other side's idle current still flows into vrep. With the follower's tail at two units and its input pair at 8 um, a 200 ps UP pulse pulled vrep 64 mV below vctrl at full current, and vrep came back with a time constant of about 1.2 ns. At the first reset overlap after the pulse, vrep still sat 6 mV low, and the drains of the steered units shared that error with vctrl. The pump_memory testbench at tt_027C_1v80 gave 4.8 % of memory after the 200 ps UP pulse, almost all of it in the first idle cycle (-1.40 fC against -0.67 fC in the sixth).

With the same follower, a larger capacitor on vrep (1 pF) made the droop smaller but the recovery slower, and doubled the error (-2.87 fC in the first idle cycle). Removing the capacitor left the first cycle clean but cut the 200 ps pulse's own charge by 11 %, because the other side's drain then reached vctrl far from it. Both were dropped and vrep keeps 0.2 pF.

A tail of three units with a 16 um pair fixed tt (-0.59 fC in the first idle cycle against -0.65 fC in the sixth). At ss_125C_1v71 the follower's current falls with I_cp, and the first idle cycle after a 200 ps UP pulse still carried -0.98 fC against -0.21 fC in the reference cycles, -6.5 % over the five cycles. The tail is now six units with a 24 um pair, which gave -2.4 % at ss in the same run.
