* ---------------------------------------------------------------
* charge_pump.sp   Self-biased steering pump with replica matching
* ---------------------------------------------------------------

* Soft-mode inverter
.subckt charge_pump_inv y a vdd vss
Xn   y    a    vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static control, minimum size
Xp   y    a    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static control, minimum size
.ends charge_pump_inv

.subckt charge_pump up upb dn dnb vbp setupb soft vtop vctrl vdd vss

* ---------------------------------------------------------------
* Reference from the delay cells' tail
* ---------------------------------------------------------------
* I_cp = 4 x (W of Xpc / W of the cell tail) x the tail current. Xpc is
* 18 um against the 60 um tail, so I_cp is 1.2 of one tail current, which
* puts the loop gain near 0.3 a cycle at tap 6 and tt.
Xpc  nref vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=18 l=0.3 ad=5.22 as=5.22 pd=36.58 ps=36.58    ; tail copy, one unit, 0.3 of the tail
Xnc  nref nref vss  vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; diode, gm/ID 9
Xnp  vbp2 nref vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; half unit into the vbp2 diode
Xnt  tail nref vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; amplifier tail, quarter unit

* UP gate bias, low overdrive so the sources stay saturated near vtop
Xpd  vbp2 vbp2 vdd  vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58     ; diode, half unit, Vov about 0.12 V

* DN gate bias: a fixed part plus the amplifier's trim
Xpf  vbn  vbp2 vdd  vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58       ; fixed quarter unit
Xnb  vbn  vbn  vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; diode, half unit

* ---------------------------------------------------------------
* Replica amplifier
* ---------------------------------------------------------------
* The idle currents are steered into vrep. The amplifier trims vbn until
* vrep sits at vctrl, which makes I_dn equal I_up at the output voltage.
Xna  oa   vrep  tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; input pair, works from 0.7 V common mode
Xnb2 ob   vctrl tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; input pair
Xpla oa   oa    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; lvt diode load, 0.5 V drop keeps the pair saturated to 1.7 V
Xplb ob   ob    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; lvt diode load
Xpba oa   vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; bleed, 2/3 of the side current, raises the gain 3 x
Xpbb ob   vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; bleed
Xpt  vbn  oa    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; trim, 3 x the diode
Xcrep vrep vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                              ; 1 pF, dominant pole of the trim loop

* ---------------------------------------------------------------
* Soft mode
* ---------------------------------------------------------------
* Three of the four sources and sinks have their gates switched to the
* rails. Only the pump's own bias nodes are switched, never vbp.
Xsi  sonb soft vdd vss charge_pump_inv
Xso  son  sonb vdd vss charge_pump_inv
Xgpn vbp2s sonb vbp2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; gate switch, static
Xgpp vbp2s son  vbp2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; gate switch, static
Xgpo vbp2s sonb vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; off units to vdd
Xgnn vbns  sonb vbn  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; gate switch, static
Xgnp vbns  son  vbn  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; gate switch, static
Xgno vbns  son  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; off units to vss

* ---------------------------------------------------------------
* Sources, sinks and steering switches
* ---------------------------------------------------------------
Xup1 px   vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58    ; one unit, saturated down to 0.2 V
Xup2 px   vbp2s vdd  vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58    ; unit, off in soft mode
Xup3 px   vbp2s vdd  vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58    ; unit, off in soft mode
Xup4 px   vbp2s vdd  vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58    ; unit, off in soft mode
Xdn1 nx   vbn   vss  vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; one unit
Xdn2 nx   vbns  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; unit, off in soft mode
Xdn3 nx   vbns  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; unit, off in soft mode
Xdn4 nx   vbns  vss  vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; unit, off in soft mode

* Steering gates are transmission gates, so one half conducts at either
* end of the vctrl range and their gate kicks cancel.
Xpu  px   upb  vctrl vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58     ; UP gate, conducts near vtop
Xnu  px   up   vctrl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; UP gate, conducts near the low rail
Xpud px   up   vrep  vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58     ; idle path, equal to the UP gate
Xnud px   upb  vrep  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; idle path, equal to the UP gate
Xnd  nx   dn   vctrl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; DN gate, conducts near the low rail
Xpd2 nx   dnb  vctrl vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58     ; DN gate, conducts near vtop
Xndd nx   dnb  vrep  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; idle path, equal to the DN gate
Xpdd nx   dn   vrep  vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58     ; idle path, equal to the DN gate

* ---------------------------------------------------------------
* Setup switch
* ---------------------------------------------------------------
Xps  vctrl setupb vtop vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 1.5 kohm, vctrl at vtop within a few ns

* A PFD left with one output on steers a single current into vrep, which
* then runs to a rail and needs 150 ns to come back through the trim
* loop. Setup ties vrep to vctrl, so it is balanced at every release.
Xpr  vrep  setupb vctrl vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; restores vrep in setup, off in lock

.ends charge_pump
