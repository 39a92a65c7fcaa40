* ---------------------------------------------------------------
* in_buffer.sp   Clock receiver, two inverters
* ---------------------------------------------------------------

.subckt in_buffer in out vdd vss

* input stage
Xmn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; 9 fF at the pin, fan-out 4 to the driver
Xmp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; switching point near 0.86 V

* output driver
Xmn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   ; 0.25 ps/fF, so a few fF of load mismatch stays below 1 ps
Xmp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74   ; rise matched to fall

.ends in_buffer
