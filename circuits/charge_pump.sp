* ---------------------------------------------------------------
* charge_pump.sp   Self-biased steering pump, idle node on a follower
* ---------------------------------------------------------------

* Soft-mode delay stage
.subckt charge_pump_slow y a vdd vss
Xn   y    a    vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; long, for the make-before-break delay
Xp   y    a    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; long, for the make-before-break delay
.ends charge_pump_slow

* Switch gate driver
.subckt charge_pump_drv y a vdd vss
Xn   y    a    vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; drives about 60 fF of switch gate
Xp   y    a    vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; drives about 60 fF of switch gate
.ends charge_pump_drv

.subckt charge_pump_nand y a b vdd vss
Xna  y    a    mid  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; series pair, twice the driver
Xnb  mid  b    vss  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; series pair
Xpa  y    a    vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; as the driver
Xpb  y    b    vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; as the driver
.ends charge_pump_nand

.subckt charge_pump_nor y a b vdd vss
Xpa  mid  a    vdd  vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58       ; series pair, twice the driver
Xpb  y    b    mid  vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58       ; series pair
Xna  y    a    vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; as the driver
Xnb  y    b    vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; as the driver
.ends charge_pump_nor

.subckt charge_pump up upb dn dnb vbp setupb soft vtop vctrl vdd vss

* ---------------------------------------------------------------
* Reference from the delay cells' tail
* ---------------------------------------------------------------
* The units' current is a copy of the cell tail current through an lvt
* diode into a standard mirror. The threshold offset makes the mirror's
* ratio grow with the tail current, so I_cp falls faster than the tail
* current towards the slow end of the line, where the line's gain rises
* faster than the tail current falls. The followers keep a plain copy.
Xpcs nrefs vbp vdd  vdd sky130_fd_pr__pfet_01v8 w=18 l=0.3 ad=5.22 as=5.22 pd=36.58 ps=36.58    ; tail copy, 0.3 of the tail
Xncs nrefs nrefs vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; lvt diode, ratio 0.16 to 0.42 over the tt lock range
Xnp  vbp2 nrefs vss  vss sky130_fd_pr__nfet_01v8 w=5.3 l=0.5 ad=1.537 as=1.537 pd=11.18 ps=11.18 ; into the vbp2 diode, 1.1 units at vtop, centres the bandwidth on 5 %

Xpc  nref vbp  vdd  vdd sky130_fd_pr__pfet_01v8 w=18 l=0.3 ad=5.22 as=5.22 pd=36.58 ps=36.58    ; tail copy for the followers, one unit
Xnc  nref nref vss  vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; diode, gm/ID 9
Xnl  vbn  nref vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; quarter unit, bias of the vbn follower
Xnf  ftail nref vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58    ; idle follower tail, six units so vrep recovers within a cycle at ss

* UP gate bias, low overdrive so the sources stay saturated near vtop
Xpd  vbp2 vbp2 vdd  vdd sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58      ; diode, one unit, Vov about 0.12 V

* ---------------------------------------------------------------
* DN gate bias from a copy of one unit pair
* ---------------------------------------------------------------
* A source unit's copy feeds a sink unit's copy, and a follower from
* their midpoint sets vbn, so the copy sink runs at a drain voltage near
* the lock vctrl rather than at a diode's. No amplifier trims I_dn: the
* copy sees neither the pulses nor vctrl, so the pump keeps no memory.
Xupm vm   vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58     ; copy of one source unit
Xdnm vm   vbn   vss  vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58        ; copy of one sink unit
Xlf  vdd  vm    vbn  vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; wide lvt at a quarter unit, vm sits about 0.55 V over vbn

* ---------------------------------------------------------------
* Idle node follower
* ---------------------------------------------------------------
* The idle currents go to vrep and a one-stage follower holds it at
* vctrl, so the steered nodes switch between two equal voltages and
* recover within a cycle of any pulse.
Xfa  vrep vrep  ftail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; input pair, unity feedback
Xfb  fm   vctrl ftail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; input pair, lvt so 0.9 V still fits
Xfl  fm   fm    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; mirror diode
Xfm  vrep fm    vdd  vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; mirror, sources up to the tail current
Xcrep vrep vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                           ; 0.2 pF, limits the droop of a long pulse

* ---------------------------------------------------------------
* Sources and sinks
* ---------------------------------------------------------------
* Every unit runs at all times. Soft mode parks the drains of units 2 to
* 4 on vrep, so the handover moves no gate and no bias node. The units
* are long and four times the former area, because their random match
* with the copy is no longer trimmed.
Xup1 px1  vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58     ; one unit, saturated down to 0.2 V
Xup2 px2  vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58     ; unit, parked in soft mode
Xup3 px2  vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58     ; unit, parked in soft mode
Xup4 px2  vbp2  vdd  vdd sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58     ; unit, parked in soft mode
Xdn1 nx1  vbn   vss  vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58        ; one unit
Xdn2 nx2  vbn   vss  vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58        ; unit, parked in soft mode
Xdn3 nx2  vbn   vss  vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58        ; unit, parked in soft mode
Xdn4 nx2  vbn   vss  vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58        ; unit, parked in soft mode

* Unit 1 passes through a third of a join switch, so every unit sees the
* same drop
Xjp1 px1  vss   px   vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58   ; a unit's share of the join switch, on
Xjn1 px1  vdd   px   vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58     ; a unit's share of the join switch, on
Xjp4 nx1  vss   nx   vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58   ; a unit's share of the join switch, on
Xjn4 nx1  vdd   nx   vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58     ; a unit's share of the join switch, on

* ---------------------------------------------------------------
* Soft mode
* ---------------------------------------------------------------
* Make before break. The join switches close as soon as soft falls and
* the park switches open only after the delay, and the other way round
* when soft rises. A gap between them lets the drains of units 2 to 4
* float to the rails, and their gate coupling then moved vbp2 by 20 mV.
Xsd1 sd1  soft vdd vss charge_pump_slow
Xsd2 sdl  sd1  vdd vss charge_pump_slow
Xsj  jen  soft sdl vdd vss charge_pump_nand
Xsjb jenb jen  vdd vss charge_pump_drv
Xsk  kenb soft sdl vdd vss charge_pump_nor
Xskn ken  kenb vdd vss charge_pump_drv
Xjpn px   jen  px2  vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58     ; joins three units in full current
Xjpp px   jenb px2  vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58   ; joins three units
Xkpn vrep ken  px2  vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58     ; parks three units on vrep
Xkpp vrep kenb px2  vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58   ; parks three units on vrep
Xjnn nx   jen  nx2  vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58     ; joins three units
Xjnp nx   jenb nx2  vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58   ; joins three units
Xknn vrep ken  nx2  vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58     ; parks three units on vrep
Xknp vrep kenb nx2  vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58   ; parks three units on vrep

* ---------------------------------------------------------------
* Steering switches
* ---------------------------------------------------------------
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
