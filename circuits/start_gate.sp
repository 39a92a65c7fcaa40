* ---------------------------------------------------------------
* start_gate.sp   PFD reset and UP hold until the first fb
* ---------------------------------------------------------------

.subckt start_gate_inv y a vdd vss
Xn   y    a    vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; fan-out 3 to the output stage
Xp   y    a    vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58        ; rise matched to fall
.ends start_gate_inv

.subckt start_gate_drv y a vdd vss
Xn   y    a    vss  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58        ; drives the PFD input and 5 fF
Xp   y    a    vdd  vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58        ; rise matched to fall
.ends start_gate_drv

* Hold flop, built like one side of the PFD and clocked by fb itself. rst
* = 1 holds a low and b high. Once rst falls, a precharges while fb is
* low and the next rising fb discharges b through the evaluate stack, so
* b (up_hold) falls one stack delay after the fb pin.
.subckt start_gate_hold clk rst b vdd vss
Xp1  p1   rst  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58        ; precharge stack
Xp2  a    clk  p1   vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58        ; precharge stack, clock input
Xn1  a    rst  vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; reset discharge
Xp3  b    a    vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; sets b while a is low
Xn2  b    clk  n2   vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58        ; evaluate stack, clock input, drives the PFD hold pins
Xn3  n2   a    vss  vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58        ; evaluate stack

* keepers: b stays low for good after the first fb, so it must not decay
Xkb  bi   b    vdd  vss start_gate_keepinv
Xkbp b    bi   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; weak, holds b high
Xkbn b    bi   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; weak, holds b low
Xkap a    b    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; weak, holds a high while b is low
Xkan a    b    ka   vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; weak, holds a low in reset with fb high
Xkac ka   clk  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; only with fb high, so precharge is free
.ends start_gate_hold

.subckt start_gate_static y a vdd vss
Xn   y    a    vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static input, minimum size
Xp   y    a    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; static input, minimum size
.ends start_gate_static

.subckt start_gate_nand y a b vdd vss
Xn1  y    a    n1   vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58        ; two in series, each twice the inverter's
Xn2  n1   b    vss  vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58        ; two in series, each twice the inverter's
Xp1  y    a    vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58        ; as the inverter's PMOS
Xp2  y    b    vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58        ; as the inverter's PMOS
.ends start_gate_nand

.subckt start_gate_keepinv y a vdd vss
Xn   y    a    vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper feedback, minimum size
Xp   y    a    vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper feedback, minimum size
.ends start_gate_keepinv

* Dummy of the hold flop's clock pins, for the reference input. Its
* drains sit where the flop's sit once running.
.subckt start_gate_dummy clk vdd vss
Xp2  vdd  clk  vdd  vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58        ; same gate as the flop's Xp2
Xn2  vss  clk  vss  vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58        ; same gate as the flop's Xn2
Xkac vss  clk  vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; same gate as the flop's keeper
.ends start_gate_dummy

.subckt start_gate ref fb startb rail_lo ref_g fb_g pfd_rst up_hold vdd vss

* ---------------------------------------------------------------
* Matched clock paths
* ---------------------------------------------------------------
* The hold flop takes fb at the pin, ahead of the buffers, so up_hold
* falls before the next reference edge reaches the PFD. The reference
* pin carries a dummy of the flop's clock pins.
Xr1  refb ref  vdd  vss start_gate_inv
Xr2  ref_g refb vdd vss start_gate_drv
Xrd  ref  vdd  vss  start_gate_dummy

Xf1  fbb  fb   vdd  vss start_gate_inv
Xf2  fb_g fbb  vdd  vss start_gate_drv
Xhold fb  rst  up_hold vdd vss start_gate_hold

* ---------------------------------------------------------------
* Resets
* ---------------------------------------------------------------
* The PFD runs while startb is high and rail_lo is low. rail_lo resets it
* and re-arms the hold, so vctrl stops near the rail_lo trip and rail_lo
* stays high until the logic restarts the sequence. At 250 MHz the trip
* lies above the line's swing limit, where edges die and the PFD pairs
* each reference edge with its own fb, so a loop whose tap cannot span
* the period is seen as railing low; at 500 MHz the edges die above the
* trip (datasheet section 6). Both inputs are static.
Xrl  rail_lob rail_lo vdd vss start_gate_static
Xrh  rst  startb rail_lob vdd vss start_gate_nand
Xrp  pfd_rst startb rail_lob vdd vss start_gate_nand

.ends start_gate
