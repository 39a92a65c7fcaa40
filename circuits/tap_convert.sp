* ---------------------------------------------------------------
* tap_convert.sp   Line tap to CMOS, mux and latch outputs
* ---------------------------------------------------------------

.subckt tap_convert inp inn out lat vbp vdd vss

* ---------------------------------------------------------------
* Input pair and mirror
* ---------------------------------------------------------------
* The tail is half a cell tail on the line's own vbp, so the converter
* current follows the line over process, temperature and vctrl.
Xmtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.3 ad=8.7 as=8.7 pd=60.58 ps=60.58   ; 63 uA at vtop, sets the fall of out
Xmp1 a inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.35 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; lvt keeps the pair on at a 0.7 V crossing
Xmp2 b inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.35 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; matches Xmp1
Xmn3 a a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; mirror diode, minimum
Xmn4 b a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; mirror output, b falls as inp rises

* mirror pull-downs
* A tap at its high level (vctrl) pulls its side down directly. This
* empties the mirror diode as inn rises, where the diode alone decays
* slowly and the lvt device held at vctrl still leaks at ss, and pulls
* b down as inp rises. Each adds about 3 ps to a line cell.
Xmn9  a inn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum, tap load
Xmn10 b inp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; matches Xmn9

* ---------------------------------------------------------------
* Three-stage taper to the mux and latch drivers
* ---------------------------------------------------------------
* The stages favour the rising edge of out and lat, which sets t_post
* and the latch clock; the falling edge is 80 to 140 ps slower.
Xmn5 c b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum, b is the slow node
Xmp5 c b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1   ; high threshold, c rises early
Xmn6 d c vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; fan-out 4 to both drivers, falls fast
Xmp6 d c vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38   ; d rises for the falling edge of out and lat

Xmn7 out d vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   ; mux gate, 15 fF route and, when selected, the mux output
Xmp7 out d vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58   ; a sharp mux edge also speeds out_buffer

Xmn8 lat d vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78   ; latch clock and 10 fF route
Xmp8 lat d vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38   ; rise matched to out

.ends tap_convert
