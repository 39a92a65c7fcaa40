* ---------------------------------------------------------------
* out_buffer.sp   Spine driver, two tapered inverters
* ---------------------------------------------------------------

.subckt out_buffer in out vdd vss

* input stage
Xmn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16   ; 18 fF on the mux output, taper 6 to the driver
Xmp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16   ; rise matched to fall

* spine driver
* The driver is stronger than the spine delay needs. A fast spine edge
* makes the fb receiver delay follow the process less, against the
* fixed pin edge on the ref receiver.
Xmn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74   ; 200 fF spine, 80-20 fall near 50 ps
Xmp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=0.15 nf=10 ad=10.15 as=12.18 pd=72.9 ps=87.48   ; 20-80 rise near 50 ps, rising edge is the one the PFD compares

.ends out_buffer
