* ---------------------------------------------------------------
* rail_detect.sp   Control-voltage rail detectors with hysteresis
* ---------------------------------------------------------------

.subckt rail_detect vctrl vtop rail_hi rail_lo vdd vss

* ---------------------------------------------------------------
* Low reference and bias
* ---------------------------------------------------------------
* V_lo is the gate voltage of one copy of the cell's control load at the current of a
* constant-gm loop, 9.3 uA at every corner and independent of vdd, so the trip follows
* the loads' own threshold and mobility. Long copies at the same gate voltage bias the high
* side at about 1.3 uA, and short copies bias the low side at about 30 uA and 10 uA.
Xmnb    lo_ref   lo_ref   vss      vss      sky130_fd_pr__nfet_01v8        w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       ; copy of the cell load
Xmg1a   gm_g     gm_g     vss      vss      sky130_fd_pr__nfet_01v8        w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                ; four unit devices, area for matching
Xmg1b   gm_g     gm_g     vss      vss      sky130_fd_pr__nfet_01v8        w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmg1c   gm_g     gm_g     vss      vss      sky130_fd_pr__nfet_01v8        w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmg1d   gm_g     gm_g     vss      vss      sky130_fd_pr__nfet_01v8        w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmg2a   gm_d     gm_g     gm_s     vss      sky130_fd_pr__nfet_01v8        w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                ; sixteen units, the same width as Xmg1 so that corners shift them alike
Xmg2b   gm_d     gm_g     gm_s     vss      sky130_fd_pr__nfet_01v8        w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmg2c   gm_d     gm_g     gm_s     vss      sky130_fd_pr__nfet_01v8        w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmg2d   gm_d     gm_g     gm_s     vss      sky130_fd_pr__nfet_01v8        w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmg2e   gm_d     gm_g     gm_s     vss      sky130_fd_pr__nfet_01v8        w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmg2f   gm_d     gm_g     gm_s     vss      sky130_fd_pr__nfet_01v8        w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmg2g   gm_d     gm_g     gm_s     vss      sky130_fd_pr__nfet_01v8        w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmg2h   gm_d     gm_g     gm_s     vss      sky130_fd_pr__nfet_01v8        w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmg2i   gm_d     gm_g     gm_s     vss      sky130_fd_pr__nfet_01v8        w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmg2j   gm_d     gm_g     gm_s     vss      sky130_fd_pr__nfet_01v8        w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmg2k   gm_d     gm_g     gm_s     vss      sky130_fd_pr__nfet_01v8        w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmg2l   gm_d     gm_g     gm_s     vss      sky130_fd_pr__nfet_01v8        w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmg2m   gm_d     gm_g     gm_s     vss      sky130_fd_pr__nfet_01v8        w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmg2n   gm_d     gm_g     gm_s     vss      sky130_fd_pr__nfet_01v8        w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmg2o   gm_d     gm_g     gm_s     vss      sky130_fd_pr__nfet_01v8        w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmg2p   gm_d     gm_g     gm_s     vss      sky130_fd_pr__nfet_01v8        w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrs     gm_s     vss      vss               sky130_fd_pr__res_high_po_0p35 l=7.3                                                  ; sets the loop's gm, trip near 0.90 V at tt
Xmgp1   gm_d     gm_d     vdd      vdd      sky130_fd_pr__pfet_01v8_lvt    w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58                ; mirror, gm_d near 0.9 V keeps the units saturated
Xmgp2   gm_g     gm_d     vdd      vdd      sky130_fd_pr__pfet_01v8_lvt    w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58                ; mirror
Xmgp3   lo_hys   gm_d     vdd      vdd      sky130_fd_pr__pfet_01v8_lvt    w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58                ; feeds the copy through the hysteresis resistor
Xrh     lo_hys   lo_ref   vss               sky130_fd_pr__res_high_po_0p35 l=1.9                                                  ; 2.9 kohm, 12 to 20 mV of hysteresis with the switch
Xmph_lo lo_hys   lo_out   lo_ref   vdd      sky130_fd_pr__pfet_01v8_lvt    w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58           ; shorts the hysteresis drop, 1.5 kohm at 1 V

* start-up
* The loop can also rest with no current, so lo_start pulls gm_d down until lo_ref rises.
Xmsp    lo_start vss      vdd      vdd      sky130_fd_pr__pfet_01v8        w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         ; weak pull-up, 1 to 2 uA
Xmsn    lo_start lo_ref   vss      vss      sky130_fd_pr__nfet_01v8        w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       ; pulls lo_start low once lo_ref is up
Xmst    gm_d     lo_start vss      vss      sky130_fd_pr__nfet_01v8        w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         ; start current into the mirror

* ---------------------------------------------------------------
* High reference
* ---------------------------------------------------------------
* A divider from vdd to vtop puts the threshold a fixed share of vdd - vtop above vtop.
* It sinks about 1 uA into vtop.
Xr1     vdd      hi_ref   vss               sky130_fd_pr__res_high_po_0p35 l=239.75                                               ; 20 units of 12 kohm
Xr2     hi_ref   hi_hys   vss               sky130_fd_pr__res_high_po_0p35 l=59.21                                                ; 5 units, trip at 6/26 of vdd - vtop
Xr3     hi_hys   vtop     vss               sky130_fd_pr__res_high_po_0p35 l=11.07                                                ; 1 unit, release at 5/25
Xmph    hi_hys   hi_out_b vtop     vdd      sky130_fd_pr__pfet_01v8_lvt    w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58             ; shorts one unit while tripped, 1 kohm

* ---------------------------------------------------------------
* High comparator
* ---------------------------------------------------------------
* vctrl drives the diode side of the mirror, so its drain hardly moves when the output flips.
Xmh1    hi_d     vctrl    hi_tail  vss      sky130_fd_pr__nfet_01v8        w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58                ; input pair, area for offset
Xmh2    hi_o1    hi_ref   hi_tail  vss      sky130_fd_pr__nfet_01v8        w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58                ; input pair
Xmht    hi_tail  lo_ref   vss      vss      sky130_fd_pr__nfet_01v8        w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         ; 1.3 uA tail, a long load copy
Xmh3    hi_d     hi_d     vdd      vdd      sky130_fd_pr__pfet_01v8_lvt    w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58                ; mirror, low gm against the pair
Xmh4    hi_o1    hi_d     vdd      vdd      sky130_fd_pr__pfet_01v8_lvt    w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58                ; mirror
Xmh5    hi_o2    hi_o1    vdd      vdd      sky130_fd_pr__pfet_01v8_lvt    w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58                ; stage two at the mirror density
Xmh6    hi_o2    lo_ref   vss      vss      sky130_fd_pr__nfet_01v8        w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42         ; 1.3 uA sink

* buffers
Xmh7    hi_out   hi_o2    vss      vss      sky130_fd_pr__nfet_01v8        w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42       ; slow input edge, small crowbar
Xmh8    hi_out   hi_o2    vdd      vdd      sky130_fd_pr__pfet_01v8        w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       ; balanced with the NMOS
Xmh9    hi_out_b hi_out   vss      vss      sky130_fd_pr__nfet_01v8        w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      ; drives the hysteresis switch
Xmh10   hi_out_b hi_out   vdd      vdd      sky130_fd_pr__pfet_01v8        w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26      ; balanced with the NMOS
Xmh11   rail_hi  hi_out_b vss      vss      sky130_fd_pr__nfet_01v8        w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26      ; 30 fF route and a flip-flop
Xmh12   rail_hi  hi_out_b vdd      vdd      sky130_fd_pr__pfet_01v8        w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94      ; balanced with the NMOS

* ---------------------------------------------------------------
* Low comparator
* ---------------------------------------------------------------
* rail_lo also holds the PFD in reset, so this side must answer within a few ns of vctrl
* falling through the trip. It runs at about 30 uA with short devices, and its small second
* stage keeps the load on lo_o1 light.
Xml1    lo_d     vctrl    lo_tail  vss      sky130_fd_pr__nfet_01v8_lvt    w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58              ; input pair, lvt leaves tail headroom below 1 V
Xml2    lo_o1    lo_hys   lo_tail  vss      sky130_fd_pr__nfet_01v8_lvt    w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58              ; input pair
Xmlt    lo_tail  lo_ref   vss      vss      sky130_fd_pr__nfet_01v8        w=1.68 l=0.4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94       ; 31 uA tail at tt, four load copies
Xml3    lo_d     lo_d     vdd      vdd      sky130_fd_pr__pfet_01v8_lvt    w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58              ; mirror, small gates on lo_d and lo_o1
Xml4    lo_o1    lo_d     vdd      vdd      sky130_fd_pr__pfet_01v8_lvt    w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58              ; mirror
Xml5    lo_o2    lo_o1    vdd      vdd      sky130_fd_pr__pfet_01v8_lvt    w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78          ; stage two near the mirror density
Xml6    lo_o2    lo_ref   vss      vss      sky130_fd_pr__nfet_01v8        w=0.84 l=0.8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26       ; 10 uA sink

* buffers
Xml7    lo_out_b lo_o2    vss      vss      sky130_fd_pr__nfet_01v8        w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      ; lo_o2 swings fast, so minimum length
Xml8    lo_out_b lo_o2    vdd      vdd      sky130_fd_pr__pfet_01v8        w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26      ; balanced with the NMOS
Xml9    lo_out   lo_out_b vss      vss      sky130_fd_pr__nfet_01v8        w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42      ; drives the hysteresis switch
Xml10   lo_out   lo_out_b vdd      vdd      sky130_fd_pr__pfet_01v8        w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26      ; balanced with the NMOS
Xml11   rail_lo  lo_out_b vss      vss      sky130_fd_pr__nfet_01v8        w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26      ; 30 fF route, a flip-flop and the start gate
Xml12   rail_lo  lo_out_b vdd      vdd      sky130_fd_pr__pfet_01v8        w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94      ; balanced with the NMOS

.ends rail_detect
