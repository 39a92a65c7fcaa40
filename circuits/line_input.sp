* ---------------------------------------------------------------
* line_input.sp   Single-ended to differential line driver
* ---------------------------------------------------------------

.subckt line_input in outp outn vdd vss

* true path, two inverters
Xi1n mid in vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  ; sized with Xtg for aligned edges at the first cell load
Xi1p mid in vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; twice Xi1n, sets the falling edge of outp
Xi2n outp mid vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58  ; drives the first cell pair and wire in 75 ps
Xi2p outp mid vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; about twice Xi2n

* complement path, pass gate in place of the first inverter
Xtgn in vdd pass vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; matches the delay of Xi1
Xtgp in vss pass vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  ; twice Xtgn
Xi3n outn pass vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; trimmed against Xi2n for aligned crossings
Xi3p outn pass vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; equal to Xi2p

* weak cross-coupled pair that aligns the two edges
Xk1n outn outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; a tenth of the drivers, aligns without slowing
Xk1p outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; twice Xk1n
Xk2n outp outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; matches Xk1n
Xk2p outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; matches Xk1p

.ends line_input
