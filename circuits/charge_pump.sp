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
Xnf  ftail nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58      ; follower tail, one unit

* UP gate bias, low overdrive so the sources stay saturated near vtop
Xpd  vbp2 vbp2 vdd  vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58     ; diode, half unit, Vov about 0.12 V

* DN gate bias: a fixed part plus the amplifier's trim
Xpf  vbn  vbp2 vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; fixed part, leaves the trim room to cut I_dn near vtop
Xnb  vbn  vbn  vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; diode, half unit

* ---------------------------------------------------------------
* Current match
* ---------------------------------------------------------------
* A source and a sink unit in series, each behind its share of the join
* switch and a quarter of the steering gate, meet at vmatch. The amplifier trims vbn until vmatch
* sits at vctrl, which makes I_dn equal I_up at the output voltage. The
* pulses never reach vmatch, so the trim only follows the level of vctrl.
Xupm pm1  vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58    ; copy of one source unit
Xjpm pm1  vss   pm   vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; a unit's share of the join switch, on
Xjnm pm1  vdd   pm   vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; a unit's share of the join switch, on
Xpum pm   vss   vmatch vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98    ; quarter of the UP gate, 1.2 x for the narrow-width drop
Xnum pm   vdd   vmatch vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; quarter of the UP gate, 1.2 x for the narrow-width drop
Xdnm nm1  vbn   vss  vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; copy of one sink unit
Xjpn2 nm1 vss   nm   vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; a unit's share of the join switch, on
Xjnn2 nm1 vdd   nm   vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; a unit's share of the join switch, on
Xndm nm   vdd   vmatch vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; quarter of the DN gate, 1.2 x for the narrow-width drop
Xpdm nm   vss   vmatch vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98    ; quarter of the DN gate, 1.2 x for the narrow-width drop

Xna  oa   vmatch tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; input pair, works from 0.7 V common mode
Xnb2 ob   vctrl tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; input pair
Xpla oa   oa    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; lvt diode load, keeps the pair saturated near vtop
Xplb ob   ob    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; lvt diode load
Xpt  vbn  oa    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; trim, 1.25 x the diode
Xcm  vmatch vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7                                          ; 100 fF, small so the trim stores little of the loop's charge

* ---------------------------------------------------------------
* Idle node follower
* ---------------------------------------------------------------
* vrep takes the idle currents and a follower holds it at vctrl, so the
* steered nodes keep their voltage and no charge of the loop is stored.
Xfa  vrep vrep  ftail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; input pair, unity feedback
Xfb  fm   vctrl ftail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; input pair
Xfl  fm   fm    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; mirror diode
Xfm  vrep fm    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; mirror, sources up to the tail current
Xcrep vrep vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                             ; 1 pF, takes the pulses

* ---------------------------------------------------------------
* Sources, sinks and steering switches
* ---------------------------------------------------------------
* Every unit runs at all times. Soft mode parks the drains of units 2 to
* 4 on vrep, so the handover moves no gate and no drain voltage.
Xup1 px1  vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58    ; one unit, saturated down to 0.2 V
Xup2 px2  vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58    ; unit, parked in soft mode
Xup3 px2  vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58    ; unit, parked in soft mode
Xup4 px2  vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58    ; unit, parked in soft mode
Xdn1 nx1  vbn   vss  vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; one unit
Xdn2 nx2  vbn   vss  vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; unit, parked in soft mode
Xdn3 nx2  vbn   vss  vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; unit, parked in soft mode
Xdn4 nx2  vbn   vss  vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; unit, parked in soft mode

* Unit 1 and the match copies pass through a third of a join switch, so
* every unit sees the same drop near vtop.
Xjp1 px1  vss   px   vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; a unit's share of the join switch, on
Xjn1 px1  vdd   px   vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; a unit's share of the join switch, on
Xjp4 nx1  vss   nx   vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; a unit's share of the join switch, on
Xjn4 nx1  vdd   nx   vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; a unit's share of the join switch, on

* Soft mode
Xsi  sonb soft vdd vss charge_pump_inv
Xso  son  sonb vdd vss charge_pump_inv
Xjpn px   sonb px2  vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58      ; joins three units in full current
Xjpp px   son  px2  vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58   ; joins three units
Xkpn vrep son  px2  vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58      ; parks three units on vrep
Xkpp vrep sonb px2  vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58   ; parks three units on vrep
Xjnn nx   sonb nx2  vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58      ; joins three units
Xjnp nx   son  nx2  vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58   ; joins three units
Xknn vrep son  nx2  vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58      ; parks three units on vrep
Xknp vrep sonb nx2  vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58   ; parks three units on vrep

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

* A PFD left with one output on steers more current into vrep than the
* follower can return. Setup ties vrep to vctrl, so it is balanced at
* every release.
Xpr  vrep  setupb vctrl vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; restores vrep in setup, off in lock

.ends charge_pump
