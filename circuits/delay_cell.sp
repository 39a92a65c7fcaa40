* ---------------------------------------------------------------
* delay_cell.sp   Symmetric-load delay cell, PMOS pair
* ---------------------------------------------------------------

.subckt delay_cell inp inn outp outn vctrl vbp vdd vss

* tail
Xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.3 ad=17.4 as=17.4 pd=120.58 ps=120.58  ; 126 uA at vtop, wide so vdsat stays near 0.15 V

* input pair
Xpairp outp inn tail vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; switch, 0.1 V drop at full tail current
Xpairn outn inp tail vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; matches Xpairp

* symmetric loads
Xdiodep outp outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; sets swing and current at vctrl
Xctrlp  outp vctrl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; equal to diode for a symmetric load
Xdioden outn outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; matches Xdiodep
Xctrln  outn vctrl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; matches Xctrlp

.ends delay_cell
