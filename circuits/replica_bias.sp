* ---------------------------------------------------------------
* replica_bias.sp   Replica bias, vbp servo and vtop buffer
* ---------------------------------------------------------------

.subckt replica_bias vctrl vbp vtop vdd vss

* ---------------------------------------------------------------
* Reference current
* ---------------------------------------------------------------
Xrbias vdd nbias vss sky130_fd_pr__res_high_po_0p35 l=40  ; about 22 uA at tt
Xnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; diode of the bias mirrors

* ---------------------------------------------------------------
* Half-cell replica
* ---------------------------------------------------------------
Xreptail reptail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.3 ad=17.4 as=17.4 pd=120.58 ps=120.58  ; copy of the cell tail
Xrepin   rep vss reptail vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; copy of the on pair device
Xrepdio  rep rep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; copy of the cell diode load
Xrepctl  rep vctrl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; copy of the cell control load

* ---------------------------------------------------------------
* Servo amplifier: rep against vctrl
* ---------------------------------------------------------------
* The amplifier's mirrors drive vbp straight, so the tail gates on vbp
* are the servo's only slow pole and it settles like a single RC. A
* second gain stage or a diode on vbp added a pole near the loop's own
* time constant, and the loop then oscillated with the servo.
Xamptail ampsrc nbias vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 1.5 x the reference current, servo settles in about 1 ns
Xamprep  ampa rep ampsrc vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; lvt so vctrl near V_lo still fits
Xampref  ampb vctrl ampsrc vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; matches Xamprep
Xampdioa ampa ampa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; lvt keeps the pair out of triode at vtop
Xampdiob ampb ampb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; matches Xampdioa
Xampup   vbp ampa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; mirror gain 1, more gain rings with the inner poles
Xampturn ampn ampb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; turns side b down to the sink
Xampdion ampn ampn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; short, so this inner pole stays fast
Xampdown vbp ampn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; sinks as much as Xampup sources
Xkeep    vbp nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; start-up, keeps vbp below vdd

* ---------------------------------------------------------------
* vtop reference and buffer
* ---------------------------------------------------------------
* vtop follows VDD through a resistor ratio, trimmed with the buffer
* offset to VDD - 0.35 V at tt. The replica keeps its tail saturated
* up to vtop + 50 mV at every corner with this ratio.
Xrtop vdd vref vss sky130_fd_pr__res_high_po_0p35 l=8
Xrbot vref vss vss sky130_fd_pr__res_high_po_0p35 l=40
Xbuftail bufsrc nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; mirrors the reference current
Xbufref  bufa vref bufsrc vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; input pair
Xbuffb   bufb vtop bufsrc vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; matches Xbufref
Xbufdioa bufa bufa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; low gain, so the inner poles stay fast
Xbufdiob bufb bufb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; matches Xbufdioa
Xbufup   vtop bufa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58  ; mirror gain 3, vdsat well under 0.35 V
Xbufturn bufn bufb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; turns side b down to the sink
Xbufdion bufn bufn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; diode of the sink mirror
Xbufdown vtop bufn vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; mirror gain 3, sinks as much as Xbufup sources
Xvtopcap vtop vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  ; 1.8 pF, carries the setup switch charge

.ends replica_bias
