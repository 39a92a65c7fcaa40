* ---------------------------------------------------------------
* loop_cap.sp   Loop capacitor, base plus 1:2:4 switched sections
* ---------------------------------------------------------------

* 80 fF unit: 2 fF/um2 over (w + 0.15)(l + 0.15)
.subckt loop_cap_unit plate vss
Xc   plate vss sky130_fd_pr__cap_mim_m3_1 w=6.175 l=6.175                                          ; 80 fF unit
.ends loop_cap_unit

* Section switch: a transmission gate to vctrl when on, a PMOS to vtop
* when off. The gate is lvt on both sides because plain devices leave a
* weak spot near the middle of the vctrl range. Width is per 80 fF unit.
.subckt loop_cap_switch plate en vctrl vtop vdd vss
Xi   enb  en   vdd  vss loop_cap_inv
Xn   plate en   vctrl vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 80 fF unit, RC under 20 ps over 0.7 V to vtop
Xp   plate enb  vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 80 fF unit, carries the upper range
Xo   plate en   vtop  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; holds an off section at vtop
.ends loop_cap_switch

.subckt loop_cap_inv y a vdd vss
Xn   y    a    vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static control, minimum size
Xp   y    a    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static control, minimum size
.ends loop_cap_inv

.subckt loop_cap vctrl cap2 cap1 cap0 vtop vdd vss

* base, 240 fF, always on
Xb1  vctrl vss loop_cap_unit
Xb2  vctrl vss loop_cap_unit
Xb3  vctrl vss loop_cap_unit

* section 0, 80 fF
Xs0  p0   cap0 vctrl vtop vdd vss loop_cap_switch
Xc0  p0   vss  loop_cap_unit

* section 1, 160 fF
Xs1a p1   cap1 vctrl vtop vdd vss loop_cap_switch
Xs1b p1   cap1 vctrl vtop vdd vss loop_cap_switch
Xc1a p1   vss  loop_cap_unit
Xc1b p1   vss  loop_cap_unit

* section 2, 320 fF
Xs2a p2   cap2 vctrl vtop vdd vss loop_cap_switch
Xs2b p2   cap2 vctrl vtop vdd vss loop_cap_switch
Xs2c p2   cap2 vctrl vtop vdd vss loop_cap_switch
Xs2d p2   cap2 vctrl vtop vdd vss loop_cap_switch
Xc2a p2   vss  loop_cap_unit
Xc2b p2   vss  loop_cap_unit
Xc2c p2   vss  loop_cap_unit
Xc2d p2   vss  loop_cap_unit

.ends loop_cap
