* ---------------------------------------------------------------
* tap_mux.sp   One-hot 8:1 transmission-gate tap selector
* ---------------------------------------------------------------

* ---------------------------------------------------------------
* One leg: select inverter and transmission gate
* ---------------------------------------------------------------
.subckt tap_mux_leg ph sel out vdd vss
Xmn1 selb sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; static select, minimum
Xmp1 selb sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; static select, minimum
Xmn2 ph sel out vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   ; about 1 kohm with Xmp2, also speeds the early part of the rise
Xmp2 ph selb out vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; passes the high level, larger gains little against the 30 fF of legs
.ends tap_mux_leg

* ---------------------------------------------------------------
* Eight equal legs on one output
* ---------------------------------------------------------------
.subckt tap_mux ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 out vdd vss
Xleg3  ph3  sel3  out vdd vss tap_mux_leg
Xleg4  ph4  sel4  out vdd vss tap_mux_leg
Xleg5  ph5  sel5  out vdd vss tap_mux_leg
Xleg6  ph6  sel6  out vdd vss tap_mux_leg
Xleg7  ph7  sel7  out vdd vss tap_mux_leg
Xleg8  ph8  sel8  out vdd vss tap_mux_leg
Xleg9  ph9  sel9  out vdd vss tap_mux_leg
Xleg10 ph10 sel10 out vdd vss tap_mux_leg
.ends tap_mux
