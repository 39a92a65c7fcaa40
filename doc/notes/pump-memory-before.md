# Charge pump: memory of the trimmed pump

The pump before this change steered the idle currents of its units into a 1 pF replica node, and an amplifier trimmed vbn until that node sat at vctrl. Soft mode switched the gates of three of the four units between the rails and the bias nodes vbp2 and vbn. The pump_memory testbench measures what such a pump leaves behind a pulse. It drives the pump through 100 ohm with PFD-shaped pulses (both sides on for 250 ps in every cycle, the pulse's own side longer by the width) into the loop capacitor at code 3, with vctrl preset to the loop's lock (1325, 1258 and 1264 mV at tt, ss and ff) and the replica bias on vctrl. Each pulse is followed by five idle cycles and five reference cycles, and memory_pct is the largest charge of the five idle cycles over the pulse's own charge, for pulses of 50 ps and up at full and quarter current.

The results of the trimmed pump are given in the table below. The charges are those of the 200 ps pulses at full current.

| Corner | memory_pct | UP 200 ps, pulse / idle (fC) | DN 200 ps, pulse / idle (fC) | handover (fC) | handover at full current (ps) |
|---|---|---|---|---|---|
| tt_027C_1v80 | 30.9 | 23.0 / +5.24 | -24.1 / -6.13 | -40.1 | -357 |
| ss_125C_1v71 | 33.3 | 12.9 / +2.69 | -13.5 / -4.50 | -21.6 | -326 |
| ff_n40C_1v89 | 19.9 | 34.8 / +5.77 | -38.3 / -3.29 | -4.6 | -27 |

The idle charge always continues the pulse's own direction, at 20 to 33 % of it. The trim still ran after the 30 lead cycles, whose mean offset was 1.48, 0.65 and 1.78 fC a cycle at tt, ss and ff and had moved vctrl to 1401, 1285 and 1350 mV. Bare pulses, with no reset overlap in the following cycles, leave 2.0 to 2.4 % behind, so nearly all of the memory reaches vctrl through the overlaps. The handover charge is taken over the five cycles after soft falls, less the full-current offset of the ten cycles that follow.

The pump now holds the idle node at vctrl with a follower, takes I_dn from an untrimmed copy of one unit pair, and parks the drains of the three extra units rather than switching their gates. The same testbench gives memory_pct of 1.87, 2.01 and 1.35 % and handover charges of +1.39, -1.74 and +3.73 fC at tt, ss and ff, and bare pulses leave 0.4 to 0.6 %.
