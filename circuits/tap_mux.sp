* ---------------------------------------------------------------
* tap_mux.sp   Break-before-make 8:1 tap selector
* ---------------------------------------------------------------

* ---------------------------------------------------------------
* Gates
* ---------------------------------------------------------------
.subckt tap_mux_inv a y vdd vss
Xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
Xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; rise matched to fall
.ends tap_mux_inv

.subckt tap_mux_drv a y vdd vss
Xmn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; drives the leg or the interlock gates
Xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; rise matched to fall
.ends tap_mux_drv

* y = not(selb or (enb and (on_lo or on_hi)))
.subckt tap_mux_next selb enb on_lo on_hi y vdd vss
Xmn1 y selb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
Xmn2 y enb x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
Xmn3 x on_lo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum, keeps the load on on_lo small
Xmn4 x on_hi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; matches Xmn3
Xmp1 y selb z1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; three in series, the rise is the interlock path
Xmp2 z1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; matches Xmp1
Xmp3 z1 on_lo z2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; matches Xmp1
Xmp4 z2 on_hi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; matches Xmp1
.ends tap_mux_next

* Transmission gate, on while on is high and onb low
.subckt tap_mux_pass a y on onb vdd vss
Xmn a on y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
Xmp a onb y vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
.ends tap_mux_pass

.subckt tap_mux_nand4 a b c d y vdd vss
Xmn1 y a x1 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; four in series, the fall is the interlock path into eight gates
Xmn2 x1 b x2 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; matches Xmn1
Xmn3 x2 c x3 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; matches Xmn1
Xmn4 x3 d vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58   ; matches Xmn1
Xmp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
Xmp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
Xmp3 y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
Xmp4 y d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum
.ends tap_mux_nand4

* ---------------------------------------------------------------
* Enable register of one leg
* ---------------------------------------------------------------
* A static master-slave flip-flop clocked on the falling edge of the
* leg's own tap, so the enable changes only at the start of the tap's
* low phase. A dynamic register would lose its state while the
* reference is stopped. The master holds d and the slave takes mf, so
* the nodes behind the pass gates are low for a leg that is off. The
* operating point then starts every unselected leg off, and a leg whose
* tap never toggles in a testbench stays off.
.subckt tap_mux_retime ph sel on_lo on_hi en enb vdd vss

* next enable, sel and (en or no leg on)
Xselb sel selb vdd vss tap_mux_inv
Xnext selb enb on_lo on_hi d vdd vss tap_mux_next

* local clock, one minimum gate on the tap
Xclkb ph  clkb vdd vss tap_mux_inv
Xclk  clkb clk vdd vss tap_mux_inv

* master, transparent while the tap is high
Xm_in   d  m  clk clkb vdd vss tap_mux_pass
Xm_fwd  m  mq vdd vss tap_mux_inv
Xm_back mq mf vdd vss tap_mux_inv
Xm_hold mf m  clkb clk vdd vss tap_mux_pass

* slave, transparent while the tap is low
Xs_in   mf s  clkb clk vdd vss tap_mux_pass
Xs_fwd  s  enb vdd vss tap_mux_drv
Xs_back enb sf vdd vss tap_mux_inv
Xs_hold sf s  clk clkb vdd vss tap_mux_pass
Xs_out  enb en vdd vss tap_mux_drv
.ends tap_mux_retime

* ---------------------------------------------------------------
* One leg: select inverter and transmission gate
* ---------------------------------------------------------------
.subckt tap_mux_leg ph sel out vdd vss
Xmn1 selb sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; minimum, switches while the tap is low
Xmp1 selb sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; rise matched to fall
Xmn2 ph sel out vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; about 1 kohm with Xmp2, also speeds the early part of the rise
Xmp2 ph selb out vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; passes the high level, larger gains little against the 30 fF of legs
.ends tap_mux_leg

* ---------------------------------------------------------------
* Eight legs on one output
* ---------------------------------------------------------------
* A leg may turn on only while every leg is off (on_lo and on_hi low),
* so the off-going leg drops at its own tap's falling edge and the new
* one comes on at one of its own falling edges after that.
.subckt tap_mux ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 out vdd vss
Xretime3  ph3  sel3  on_lo on_hi en3  enb3  vdd vss tap_mux_retime
Xretime4  ph4  sel4  on_lo on_hi en4  enb4  vdd vss tap_mux_retime
Xretime5  ph5  sel5  on_lo on_hi en5  enb5  vdd vss tap_mux_retime
Xretime6  ph6  sel6  on_lo on_hi en6  enb6  vdd vss tap_mux_retime
Xretime7  ph7  sel7  on_lo on_hi en7  enb7  vdd vss tap_mux_retime
Xretime8  ph8  sel8  on_lo on_hi en8  enb8  vdd vss tap_mux_retime
Xretime9  ph9  sel9  on_lo on_hi en9  enb9  vdd vss tap_mux_retime
Xretime10 ph10 sel10 on_lo on_hi en10 enb10 vdd vss tap_mux_retime

Xleg3  ph3  en3  out vdd vss tap_mux_leg
Xleg4  ph4  en4  out vdd vss tap_mux_leg
Xleg5  ph5  en5  out vdd vss tap_mux_leg
Xleg6  ph6  en6  out vdd vss tap_mux_leg
Xleg7  ph7  en7  out vdd vss tap_mux_leg
Xleg8  ph8  en8  out vdd vss tap_mux_leg
Xleg9  ph9  en9  out vdd vss tap_mux_leg
Xleg10 ph10 en10 out vdd vss tap_mux_leg

* any leg on, in two halves
Xon_lo enb3 enb4 enb5 enb6  on_lo vdd vss tap_mux_nand4
Xon_hi enb7 enb8 enb9 enb10 on_hi vdd vss tap_mux_nand4

* wire estimates, 0.15 fF/um across the eight legs
Cw_on_lo on_lo vss 10f
Cw_on_hi on_hi vss 10f
.ends tap_mux
