* ---------------------------------------------------------------
* pfd.sp   Precharge phase-frequency detector with reset delay
* ---------------------------------------------------------------

* ---------------------------------------------------------------
* Gates
* ---------------------------------------------------------------
.subckt pfd_inv y a vdd vss
Xn   y    a    vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58    ; internal node, fan-out 2
Xp   y    a    vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; rise matched to fall
.ends pfd_inv

.subckt pfd_mid y a vdd vss
Xn   y    a    vss  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58        ; drives the output stages and the reset gate, fan-out 3
Xp   y    a    vdd  vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58        ; rise matched to fall
.ends pfd_mid

.subckt pfd_drv y a vdd vss
Xn   y    a    vss  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58        ; drives four pump gates and 5 fF
Xp   y    a    vdd  vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58        ; rise matched to fall
.ends pfd_drv

.subckt pfd_rstdrv y a b vdd vss
Xna  y    a    m    vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58        ; stacked pair, drives 12 um of reset gates
Xnb  m    b    vss  vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58        ; stacked pair
Xpa  y    a    vdd  vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58        ; parallel pull-up, fast reset rise
Xpb  y    b    vdd  vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58        ; parallel pull-up
.ends pfd_rstdrv

.subckt pfd_nand y a b vdd vss
Xna  y    a    m    vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58        ; stacked pair, drives the reset gate
Xnb  m    b    vss  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58        ; stacked pair
Xpa  y    a    vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58        ; parallel pull-up
Xpb  y    b    vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58        ; parallel pull-up
.ends pfd_nand

* ---------------------------------------------------------------
* One side: precharge stage, evaluate stage, keepers, outputs
* ---------------------------------------------------------------
* hold = 1 forces the side into reset without any gate delay. The DN side
* ties hold low so both sides carry the same devices.
.subckt pfd_side clk rst hold out outb bi vdd vss

* precharge node a: high while clk = 0 and no reset
Xp2  p0   clk  vdd  vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58        ; series stack of three, clock on top
Xp1  p1   rst  p0   vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58        ; series stack of three
Xph  a    hold p1   vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58        ; next to a, so p0 and p1 are already high when hold falls
Xn1  a    rst  vss  vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58        ; reset discharge, well inside the reset pulse
Xnh  a    hold vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; hold discharge

* evaluate node b: falls on the rising clk edge when a is high
Xp3  b    a    vdd  vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58        ; resets b once a falls
Xn2  b    clk  n2   vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58        ; evaluate stack, fast fall
Xn3  n2   a    vss  vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58        ; evaluate stack

* keepers, so no state decays while the clocks stop
Xkbp b    bi   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; weak, 2 uA, holds b high
Xkbn b    bi   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; weak, holds b low
Xkap a    b    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; weak, holds a high while b is low
Xkan a    b    ka   vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; weak, holds a low after a reset in clk high
Xkac ka   clk  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; only with clk high, so precharge is free

* outputs from bi, so b itself carries a light load: two inverters to out
* against a pass gate and one inverter to outb, so the complementary
* edges cross together
Xi1  bi   b    vdd  vss pfd_mid
Xi4  bb   bi   vdd  vss pfd_mid
Xi3  out  bb   vdd  vss pfd_drv
Xtn  bt   vdd  bi   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; pass gate, delay of one inverter
Xtp  bt   vss  bi   vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58        ; pass gate
Xi2  outb bt   vdd  vss pfd_drv
.ends pfd_side

.subckt pfd ref fb rst up_hold up upb dn dnb vdd vss

Xup  ref  reset up_hold up upb upi vdd vss pfd_side
Xdn  fb   reset vss     dn dnb dni vdd vss pfd_side

* ---------------------------------------------------------------
* Reset: both sides high, or the external reset
* ---------------------------------------------------------------
* The loop from both outputs high through the reset gate, the discharge
* of a and the recovery of b sets the overlap of UP and DN, long enough
* for the pump switches to turn fully on, so there is no dead zone.
Xboth both  upi  dni  vdd vss pfd_nand
Xri   rstb  rst  vdd  vss pfd_inv
Xrst  reset both rstb vdd vss pfd_rstdrv

.ends pfd
