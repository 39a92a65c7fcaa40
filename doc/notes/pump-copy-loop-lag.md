# Charge pump: the untrimmed copy loop let I_dn lag I_up

The pump without a trim takes vbn from a copy of one source unit and one sink unit, whose midpoint vm is held by a level-shifting follower onto vbn. In the first version a 0.4 pF capacitor on vm was the dominant pole of that copy loop, and the vbp2 diode carried half a unit.

The pump_memory testbench at tt_027C_1v80 (reference cycles without the drift correction) gave an idle charge of 6 to 9 % of the pulse's charge at full current, in the pulse's own direction, after both UP and DN pulses (for example 1.09 fC after 17.7 fC of UP and -1.57 fC after -18.3 fC of DN at 200 ps). Every step of vctrl moves vbp through the replica bias. I_up followed vbp within the vbp2 diode's time constant, while I_dn waited for the copy loop as well, so the next reset overlaps carried the difference.

The capacitor on vm was removed and the vbp2 diode now carries one unit, so vbn and vbp2 follow vbp at about the same rate. The vbn follower is biased at a quarter unit, because a full unit fed the step of vbp straight into vbn and overcorrected the UP side (-7.3 % after a 200 ps UP pulse, same definition).
