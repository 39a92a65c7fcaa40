* ---------------------------------------------------------------
* div8.sp   TSPC divide-by-eight for the logic clock
* ---------------------------------------------------------------

* ---------------------------------------------------------------
* TSPC divide-by-two
* ---------------------------------------------------------------

* The output stage feeds back to the input stage, so each rising clock
* edge inverts qb. q drives the next stage's clock.
.subckt div8_toggle clk q vdd vss
Xmp1    n1     qb     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58           ; series pair, half strength
Xmp2    a      clk    n1     vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58           ; series pair, half strength
Xmn1    a      qb     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; minimum
Xmp3    b      clk    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    ; precharge within half a period
Xmn2    b      a      n2     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    ; discharge before qb feeds back
Xmn3    n2     clk    vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    ; discharge before qb feeds back
Xmp4    qb     b      vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    ; rise matched to fall
Xmn4    qb     clk    n3     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    ; stack of two
Xmn5    n3     b      vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    ; stack of two
Xmp5    q      qb     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    ; next clock, sharp edge
Xmn6    q      qb     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; next clock, sharp edge
.ends div8_toggle

* ---------------------------------------------------------------
* Divider
* ---------------------------------------------------------------

.subckt div8 in out vdd vss

* input stage
Xmp1    in_b   in     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    ; 2 fF on ref_aux
Xmn1    in_b   in     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; 2 fF on ref_aux
Xmp2    clk    in_b   vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98       ; sharp clock for the first stage
Xmn2    clk    in_b   vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    ; sharp clock for the first stage

* three ripple stages
Xdiv2 clk   half    vdd vss div8_toggle
Xdiv4 half  quarter vdd vss div8_toggle
Xdiv8 quarter eighth vdd vss div8_toggle

* output driver
Xmp3    out_b  eighth vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98       ; taper to the driver
Xmn3    out_b  eighth vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    ; taper to the driver
Xmp4    out    out_b  vdd    vdd  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58           ; logic clock root and route
Xmn4    out    out_b  vss    vss  sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58           ; logic clock root and route

.ends div8
