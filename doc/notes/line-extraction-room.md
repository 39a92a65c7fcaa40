# Line: room for the extracted line at ss and 500 MHz

## 1. Failure

An extracted line runs at 0.45 to 0.8 of the speed of its bare schematic, so
the range at ss_125C_1v71 and 500 MHz must still hold with t_min divided by
0.8 (Colvane architecture, section 4; design review, R28). The model bench at
ss_125C_1v71 on the line as it stood gave t_in 143.9, t_post 630.5 (t_f 774.4),
t_gv 138.1, t_min(500 MHz) 250.2 and t_slow(500 MHz) 314.4 ps. With t_min
divided by 0.8 (312.7 ps) tap 4 takes 2163.5 ps and is rejected, and tap 3 then
needs 408.5 ps a cell against a t_slow of 314.4 ps, so the edges die.

The swing limit also moves when the load grows. A scratch line deck at
ss_125C_1v71 (line_input, ten cells and the dummy, replica_bias, ten
tap_convert, 500 MHz from 100 ohm, vctrl stepped 25 mV down from vtop) with the
tap wire loads raised from 10 to 16 fF gave t_min 293.8 ps (1.175 times) with
the 500 MHz swing margin already near zero at vtop. At 20 fF (1.35 times) tap
10 lost swing at vtop.

## 2. Fix

The change below meets the ss and ff rows of the model bench, but it has not
been taken into the circuits, because the model bench at tt stops in its
characterisation (section 5).

The pair's gates and drains load every cell output, so the pair is narrowed
from 8/0.15 to 4/0.15. This alone took t_min(500 MHz) at ss from 250.2 to
212.2 ps, but it also shortened t_max at ff to 357.2 ps (section 4). The loads
are therefore lengthened from 0.42/0.4 to 1.03/1. A long load is closer to
square law, so for the same current near V_lo it carries more current at vtop,
which shortens t_min at ss and lengthens t_max at ff. Both changes lengthen
t_slow(500 MHz) at ss, from 314.4 to 358.3 ps. The replica copies (Xrepin, Xrepdio, Xrepctl)
follow. rail_detect's load copy (Xmnb) is 1.05/1, 2 % wider than the cell load,
for range at ff. The tail and its copies in charge_pump (Xpcs, Xpc) and
tap_convert (Xmtail) are unchanged, so the pump and converter currents keep
their ratio to the tail current. The cell keeps its seven devices.

## 3. Results

Each corner was run with `signoff sim signoff/colvane.toml model` on a copy of
the tree holding the change. The table below gives the block figures of the
characterisation and the model's rows. The column before the change holds the
model bench's figures at ss on the line as it stood, and the model's rows of
the whole run of 7d20200.

| Figure | ss_125C_1v71 before | ss_125C_1v71 | tt_027C_1v80 | ff_n40C_1v89 |
|---|---|---|---|---|
| t_f (ps) | 774.4 | 774.2 | not measured (section 5) | 473.2 |
| t_gv (ps) | 138.1 | 138.1 | not measured (section 5) | 79.6 |
| t_min at 500 MHz (ps) | 250.2 | 214.2 | 147.2 (delay_line bench) | 98.5 |
| t_slow at 500, 375, 250 MHz (ps) | 314.4, 488.6, 771.7 | 358.3, 489.5, 764.2 | 376.7, 490.9, 749.9 | 366.4, 452.6, 702.3 |
| t_max (ps) | 576.3 | 532.8 | 449.4 (delay_line bench) | 417.3 |
| rail_lo trip (mV) | 950.0 | 892.0 | 876.0 | 860.3 |
| Tap at 500 MHz | 4 | 5 | 8, from t_f 607 and t_gv 104 before the change | 10 |
| false_locks, relock_failures | 0, 0 | 0, 0 | not measured | 0, 0 |
| lock_cycles | 266 | 266 | | 234 |
| bandwidth_min_pct, bandwidth_max_pct | 5.70, 7.12 | 4.366, 6.210 | | 3.088, 5.638 |

The extraction case is worked below from each corner's figures with t_min
divided by 0.8. A tap k below 6 is checked at the frequency just above which
tap k + 1 is rejected, where it needs ((k + 1) t_min + t_gv)/k a cell, against
t_slow at that frequency (linear in frequency between the table's points, as
the model takes it), and by the inequality (6 - k)((k + 1) t_min + t_gv) <=
k t_f.

| Case | Tap at 500 MHz, path (ps) | Need at 500 MHz / t_slow (ps) | Tap 3 / tap 4 / tap 5 check (need / t_slow, ps) | Inequality k = 3 / 4 / 5 |
|---|---|---|---|---|
| ss before, t_min 312.7 | 3, 1850.7 (tap 4 2163.5) | 408.5 / 314.4 | 463.0 / 367.1, 425.5 / 448.4, 402.9 / 525.9 | fails / fails / holds |
| ss after, t_min 267.7 | 4, 1983.3 (tap 5 2251.0) | 306.4 / 358.3 | not used, 369.2 / 416.8 (444 MHz), 348.9 / 466.4 (397 MHz) | not used / 2954 <= 3097 / 1745 <= 3871 |
| tt after, t_min 184.0 (147.2 divided by 0.8) | 7, 1999.4 with t_f 607 and t_gv 104 before the change (6 if t_f grows) | | no tap below 6 | |
| ff after, t_min 123.1 | 10, 1784.0 | 152.7 / 366.4 | no tap below 6 | |

Before the change tt and ff used no tap below 6 either: with t_min divided by
0.8 (204.1 and 130.6 ps from the range table's measured row) tap 6 at tt and
tap 10 at ff fit within 2000 ps for any t_gv up to 150 ps.

The same case was also run on the scaled line itself. A copy of the tree whose
delay_line holds 16.8 fF on every tap net (against 10 fF) gave t_min(500 MHz)
267.8 ps at ss_125C_1v71, exactly 1.25 times the bare 214.2 ps, with t_in 146.9
and t_post 641.7 ps (t_f 788.6 ps) and t_slow 338.5, 475.2 and 718.4 ps at 500,
375 and 250 MHz. Tap 4 then takes 1997.9 ps at 500 MHz and needs 302.9 ps a cell
against 338.5 ps. At 441 MHz, where tap 5 is rejected, tap 4 needs 369.3 ps
against 402.6 ps, and the inequality for tap 4 reads 2954 <= 3154 ps. Tap 5
needs 349.0 ps at 395 MHz against 453.6 ps. The model did not run on this line
(section 5). The delay_line bench on the same scaled line at ss_125C_1v71 gave
t_min 264.7 ps, t_slow_500 356.3 ps (on its 50 mV steps) and t_max 619.0 ps.

## 4. Attempts that did not work

Each attempt below was run at ss_125C_1v71 in the scratch line deck of
section 1 (bare wire loads) unless a bench is named.

| Change | Result | Why not taken |
|---|---|---|
| Loads 0.63/0.4, tail 90/0.3, replica and converter tail scaled with them | t_min 182.7 ps, edges carried up to 394 ps | The tail current at vtop grows 1.5 times and the pump and converter currents with it. Scaled by the same 27 %, t_min at tt (about 119 ps) would fit tap 10 at 500 MHz (128.9 ps), with shorter cells at lock and more power against the 8 mW row |
| Pair 5/0.15 | t_min 223.8 ps | Divided by 0.8 it is 279.7 ps, and tap 4 takes 2031 ps at 500 MHz |
| Pair 4/0.15, loads as drawn | Model bench: ss rows met, t_min(500) 212.2, t_slow(500) 381.5 ps; ff rows met | t_max at ff 357.2 ps (model bench) and 333.3 ps (delay_line bench), below 400 ps |
| Pair 4/0.15 and every rail_detect copy on lo_ref 2.6 times wider | ff: t_max 480.6 ps, rows met | The ss trip falls to 823 mV. With the tap wire loads at 16 fF the line then loses its edges at 125 MHz at 773 mV, and the characterisation stops |
| Pair 4/0.15 and the lo_ref copies 1.6 times wider | ff: t_max 406.6 ps, bandwidth 2.576 to 4.399 % | At ss the trip falls to 878.5 mV, the pump reads -0.16 uA of DN at 578.5 mV and I_up is 13.8 against I_dn 11.1 uA at the trip, and the characterisation stops. At tt a table point (957.7 mV) falls 3 mV above the 500 MHz swing limit and loses its edge |
| Pair 4/0.15, loads 0.63/0.6 (copy with them) | Model bench: ff t_max 376.7 ps, ss t_min(500) 209.8 ps | t_max at ff below 400 ps |
| Pair 4/0.15, loads 0.84/0.8 (copy with them) | Model bench: ff t_max 392.4 ps, ss t_min(500) 206.9 ps | t_max at ff below 400 ps |
| Pair 4/0.15, loads 1/1, copy 1.05/1 | Model bench: ff t_max 427.6 ps, ss t_min(500) 218.2 ps | Divided by 0.8 it is 272.8 ps, and tap 4 takes 2003.5 ps at 500 MHz |
| Pair 4/0.15, loads 1.06/1, copy 1.08/1 | Model bench: ff rows met, t_max 415.9 ps. At tt the trip (871.4 mV) puts a table point 7 mV above the 500 MHz swing limit, which loses its edge | The same stop at tt as the change of section 2 (section 5) |

## 5. Open items

The items below stand open.

| Item | Figure | Needed |
|---|---|---|
| Model bench at tt_027C_1v80 stops in the characterisation | The rail_lo trip (876.0 mV) puts a 500 MHz table point at 976.0 mV, 5.8 mV above the swing limit that the search finds (970.2 mV). The search, on a running line, passes at 974.2 mV, but the table run starts from rest and loses its second edge. Loads 1.06/1 gave the same stop (971.4 against 964.3 mV) | The characterisation must skip 500 MHz table points inside the search's bracket, or take them on a running line, before the change is taken |
| Model bench on the scaled line stops in the path deck | v_mid (1159.5 mV, halfway between the trip + 50 mV and vtop) lies below the scaled line's 500 MHz swing limit (1199.8 mV), so the run there loses its edges | The drawn line will meet the same stop at ss if it runs near 0.8 of the schematic's speed |
| Pump match at the lower ss trip | The trip falls from 950.0 to 892.0 mV, where I_up is 21.64 and I_dn 19.34 uA (11 %) | The match range is already open at the low end (Charge pump: untrimmed match across the vctrl range) |
| Power at tt | t_min at tt falls from 163.3 to 147.2 ps (delay_line bench), so the 500 MHz tap moves from 7 to 8 and the cells at lock from 199 to 174 ps | The loop bench (power row, 7.62 of 8 mW before) was not run |
| Tap 4 at ss and 500 MHz on the scaled line | 1997.9 of 2000 ps | Little room if the drawn line is slower than 0.8 of the schematic |
| Drawn line | The layout holds the old sizes | pair_w 4, load_w 1.03, load_l 1, the replica's copies, and rail_detect's Xmnb at 1.05/1 |

## 6. On the drawn line

The line is now drawn with the cell of section 1 (pair 8/0.15, loads
0.42/0.4), and the loop's benches take its extracted netlist. The extracted
line turned out as fast as the schematic with the estimated wire loads (t_min
within 1 % at every corner), not at 0.8 of it, so section 1's t_min/0.8 case is
the margin that the drawn line did not use. Its fixed path and swing limit
still moved the wrong way at ss. The model bench at ss_125C_1v71 on a copy of
the tree at commit bb58418 (the drawn line, before the supply network) gave
t_f 800.5 ps (774.4 on the schematic), t_min(500 MHz) 250.1 ps and t_slow 307.1
/ 441.1 / 784.8 ps at 500 / 375 / 250 MHz (314.4 / 488.6 / 771.7). Tap 4
needs 350.7 ps at its boundary (453.9 MHz) against 356.5 ps, 5.9 ps of
margin. relock_steps_model fails 31 steps, every one from 455 to 485 MHz
down to 380 to 415 MHz: tap 4 holds while vctrl falls, its cells pass t_slow
at the new frequency before rail_lo trips, and the model's edges die at the
operating point. The schematic line had none. The row stands on
signoff/pending with this record, together with R28.

The cell of section 2 is the candidate fix. Before it is taken, the tt
characterisation stop of section 5 must be mended, and the layout script
rebuilt with its sizes (pair_w 4, load_w 1.03, load_l 1), which also set the
replica's copies.

## 7. The candidate cell on the drawn line

The cell of section 2 was drawn by setting the layout script's pair to
4/0.15 and its loads to 1.03/1, which also sets the replica's copies, and
rail_detect's load copy (Xmnb) was set to 1.05/1. The script needed no other
change. `signoff extract signoff/colvane_line.toml delay_line` matched the
layout to the schematic, with 46 loads at 1.03/1 and 23 pair devices at
4/0.15 in the extracted netlist. Every run below was made with `signoff sim`
on a copy of the tree at commit f3509b0 holding the change, with the out
folder given in each table. The line configuration's whole run (drc, lvs and
pex) was not made.

The characterisation's line deck now takes a 500 MHz table point again from
the third rising edge, on a running line as the swing search takes it, when
the point loses its edge from rest. A point that also fails on the running
line still stops the run. At ss_125C_1v71 the table point at 1042.0 mV, 0.2 mV
above the 500 MHz swing limit (1041.8 mV, bracketed by 1033.0 and 1061.2 mV),
lost tap 10's edge from rest and gave 366.3 ps on the running line. Without
the change that corner would have stopped as tt did in section 5. At
tt_027C_1v80 the trip (876.1 mV) put the table point at 976.1 mV, 16.2 mV
above the limit (959.9 mV), and it passed from rest at 378.2 ps.

The model bench gave the figures below (out folders build/rc2_model_CORNER).

| Figure | ss_125C_1v71 | tt_027C_1v80 | ff_n40C_1v89 |
|---|---|---|---|
| rail_lo trip (mV) | 892.0 | 876.1 | 860.5 |
| t_in, t_post (ps) | 184.9, 623.3 | 156.2, 472.9 | 132.8, 361.2 |
| t_f (ps) | 808.2 | 629.1 | 494.0 |
| t_gv (ps) | 138.1 | 104.0 | 79.7 |
| t_min at 250 and 500 MHz (ps) | 217.4, 211.1 | 145.6, 144.9 | 96.7, 96.5 |
| t_slow at 500, 375, 250 MHz (ps) | 367.4, 492.0, 752.4 | 388.5, 491.9, 767.6 | 374.1, 495.7, 727.3 |
| t_max (ps) | 529.8 | 475.4 | 412.3 |
| Tap at 250 and 500 MHz | 10, 4 | 10, 8 | 10, 10 |
| false_locks, relock_failures | 0, 0 | 0, 0 | 0, 0 |
| lock_cycles, relock_cycles_max | 266, 287 | 234, 0 | 250, 0 |
| bandwidth_min_pct, bandwidth_max_pct | 3.584, 5.326 | 3.650, 5.471 | 2.291, 4.449 |
| static_error_max_ps | 30.6 | 15.4 | 31.1 |

Rows lock_range_model, relock_steps_model, lock_time and bandwidth_high are
met at every corner, and bandwidth_low is met at ss and tt. At ff it is
missed, 2.291 % of fref at 270 MHz on tap 10 against at least 2.5 %. The
relock miss of section 6 is gone at ss (relock_steps_model 0 against 31). The
ss tap lines read as follows, and tt and ff use no tap below 8.

| Tap | Boundary (MHz) | Need (ps) | t_slow (ps) | Margin (ps) | Model cell, t_slow (ps) |
|---|---|---|---|---|---|
| 4 | 499.5 | 298.4 | 367.9 | 69.4 | 296.0, 367.4 |
| 5 | 450.4 | 282.4 | 416.9 | 134.4 | 280.6, 416.2 |

Against the schematic line with the same cell (section 3) the drawn line's
fixed path at ss is 34.0 ps longer (808.2 against 774.2 ps), so the 500 MHz
tap falls from 5 to 4, and t_slow(500 MHz) is 9.1 ps longer. Against the
drawn line with the cell of section 1 (section 6) t_min(500 MHz) fell from
250.1 to 211.1 ps and t_slow(500 MHz) rose from 307.1 to 367.4 ps.

The delay_line bench on the extracted line gave the figures below (out
folders build/rc2_line_CORNER). The columns marked before hold the same
bench on the drawn line with the cell of section 1.

| Figure | ss before | ss | tt before | tt | ff before | ff |
|---|---|---|---|---|---|---|
| V_lo (mV) | 969 | 911 | 917 | 891 | 877 | 873 |
| t_min (ps) | 250.7 | 211.4 | 162.9 | 144.5 | 103.9 | 96.2 |
| t_max, row line_slow_end (ps) | 552.0 | 500.1 | 489.4 | 446.4 | 410.3 | 385.8 |
| power (mW) | 2.18 | 2.50 | 3.51 | 3.90 | 5.57 | 6.12 |

line_slow_end (t_max at least 400 ps) is missed at ff_n40C_1v89 by 14.2 ps.
The bench takes V_lo from a DC sweep of rail_detect (873 mV, close to the
release at 873.8 mV), while the characterisation takes t_max 50 mV above the
falling trip (860.5 mV) and reads 26.5 ps more. Section 4's narrower pair with
the old loads showed the same gap (357.2 and 333.3 ps), and the candidate's
t_max of 417.3 ps on the schematic was taken on the model bench only.

The low bandwidth at ff comes mostly from the pump currents. At the same
vctrl the line deck reads vbp about 8 mV higher on the drawn line than on the
schematic line (862.9 against 854.7 mV at 860.5 mV), and the pump deck, whose
tail copies take vbp from the line's replica, reads 13 to 21 % less current
between the trip and 1360 mV (I_up 36.3 against 45.9 uA at 1060 mV). At ss
the same points read 11 to 12 % low. A model sweep of the schematic line's ff
parameters with only the drawn line's pump currents gave bandwidth_min_pct
2.388, and one with only its cell tables 2.928.

### 7.1 A wider load copy in rail_detect

A second copy of the tree with rail_detect's load copy widened from 1.05/1 to
1.15/1 (12 % wider than the cell load) and nothing else changed gave the
figures below, with the trips of section 7 in parentheses (out folders
build/trial_model_CORNER and build/trial_line_CORNER of that copy, which lies
in build/rc2/build/trial).

| Figure | ss_125C_1v71 | tt_027C_1v80 | ff_n40C_1v89 |
|---|---|---|---|
| rail_lo trip (mV) | 874.5 (892.0) | 861.5 (876.1) | 848.5 (860.5) |
| t_max on the model bench (ps) | 560.4 | 506.2 | 440.5 |
| t_slow at 500 MHz (ps) | 370.6 | 390.3 | 360.0 |
| V_lo and t_max on the delay_line bench (mV, ps) | not run | not run | 861, 410.9 |
| bandwidth_min_pct, bandwidth_max_pct | 3.802, 5.408 | 3.672, 5.534 | 2.126, 4.280 |
| Model rows missed | none | none | bandwidth_low |

line_slow_end is met at ff with 10.9 ps of margin, and the ss rows stay met
with the tap 4 margin at 72.6 ps (69.4 ps with 1.05/1). bandwidth_low at ff
falls further, from 2.291 to 2.126 %, and its lowest point moves from 270 to
255 MHz. The reason for that move was not traced.

### 7.2 Open items

The items below stand open for this cell.

| Item | Figure | Needed |
|---|---|---|
| line_slow_end at ff_n40C_1v89 | 385.8 ps, and 410.9 ps with the load copy at 1.15/1 (section 7.1) | At least 400 ps |
| bandwidth_low at ff_n40C_1v89 | 2.291 % at 270 MHz on tap 10, and 2.126 % with the load copy at 1.15/1 | At least 2.5 %. The pump current lost to the higher vbp of the drawn replica must be restored |
| Line configuration's drc, lvs and pex | Match by extraction only | A whole run of the line configuration |
| Power at tt and the loop bench | delay_line bench 3.90 mW (3.51 before) | The loop bench with this cell |
