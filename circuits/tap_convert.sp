* ---------------------------------------------------------------
* tap_convert.sp   Line tap to CMOS, mux and latch outputs
* ---------------------------------------------------------------

.subckt tap_convert inp inn out lat vdd vss

* ---------------------------------------------------------------
* Input pair and mirror
* ---------------------------------------------------------------
* The tail gate sits at vss because the block has no bias input. The
* device runs near triode, so its current falls as the tail rises.
Xmtail tail vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; about 20 uA at the crossing, sets the power of all ten
Xmp1 a inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.35 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; lvt keeps the pair on at a 0.8 V crossing, 0.9 to 1.1 fF at the tap
Xmp2 b inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.35 ad=0.203 as=0.203 pd=1.98 ps=1.98   ; matches Xmp1
Xmn3 a a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; mirror diode, minimum
Xmn4 b a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; mirror output, b rises with inp - inn

* ---------------------------------------------------------------
* Shared inverter and separate drivers
* ---------------------------------------------------------------
Xmn5 c b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; fan-out 3 from the small b node
Xmp5 c b vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38   ; threshold set for equal rise and fall delay

Xmn6 out c vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; mux gate, 15 fF route and, when selected, the mux output
Xmp6 out c vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58   ; rise matched to fall

Xmn7 lat c vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78   ; latch input and 10 fF route
Xmp7 lat c vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38   ; rise matched to fall

.ends tap_convert
