* ---------------------------------------------------------------
* edge_detect.sp   Window latches, spine guards and arbiters
* ---------------------------------------------------------------

* ---------------------------------------------------------------
* Gates
* ---------------------------------------------------------------

.subckt edge_detect_inv a y vdd vss
Xmp     y      a      vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    ; rise matched to fall
Xmn     y      a      vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; minimum, local loads only
.ends edge_detect_inv

.subckt edge_detect_invin a y vdd vss
Xmp     y      a      vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58           ; drives two flop clocks
Xmn     y      a      vss    vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58       ; rise matched to fall
.ends edge_detect_invin

.subckt edge_detect_invarm a y vdd vss
Xmp     y      a      vdd    vdd  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58           ; clears 17 flops, about 40 fF
Xmn     y      a      vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58           ; clears 17 flops, about 40 fF
.ends edge_detect_invarm

.subckt edge_detect_guard_verify a y vdd vss
Xmp1    m      a      vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    ; drives the resistor
Xmn1    m      a      vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; drives the resistor
Xr      m      r      vss  sky130_fd_pr__res_high_po_0p35 l=19                           ; 19.9 kohm, sets t_gv
Xmp2    y      r      vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    ; minimum load on the ramp
Xmn2    y      r      vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; minimum load on the ramp
.ends edge_detect_guard_verify

.subckt edge_detect_guard_audit a y vdd vss
Xmp1    m      a      vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    ; drives the resistor
Xmn1    m      a      vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; drives the resistor
Xr      m      r      vss  sky130_fd_pr__res_high_po_0p35 l=11                           ; 11.9 kohm, sets t_ga
Xmp2    y      r      vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    ; minimum load on the ramp
Xmn2    y      r      vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; minimum load on the ramp
.ends edge_detect_guard_audit

.subckt edge_detect_nandin a b y vdd vss
Xmpa    y      a      vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58       ; receiver, about 4 fF at the pin
Xmpb    y      b      vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58       ; enable, kept equal for matching
Xmna    y      a      x      vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58       ; stack of two, pin next to output
Xmnb    x      b      vss    vss  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58       ; stack of two
.ends edge_detect_nandin

.subckt edge_detect_nand2 a b y vdd vss
Xmpa    y      a      vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    ; one pull-up on
Xmpb    y      b      vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    ; one pull-up on
Xmna    y      a      x      vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    ; stack of two
Xmnb    x      b      vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    ; stack of two
.ends edge_detect_nand2

.subckt edge_detect_nand4 a b c d y vdd vss
Xmpa    y      a      vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; select path, slow edge allowed
Xmpb    y      b      vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; select path, slow edge allowed
Xmpc    y      c      vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; select path, slow edge allowed
Xmpd    y      d      vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; select path, slow edge allowed
Xmna    y      a      x1     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    ; stack of four
Xmnb    x1     b      x2     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    ; stack of four
Xmnc    x2     c      x3     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    ; stack of four
Xmnd    x3     d      vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    ; stack of four
.ends edge_detect_nand4

.subckt edge_detect_nor2 a b y vdd vss
Xmpa    x      a      vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58           ; stack of two
Xmpb    y      b      x      vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58           ; stack of two
Xmna    y      a      vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; minimum
Xmnb    y      b      vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; minimum
.ends edge_detect_nor2

* ---------------------------------------------------------------
* TSPC flip-flop, rising edge, active-low clear
* ---------------------------------------------------------------

.subckt edge_detect_tspc d clk rstb q vdd vss

* input stage
Xmp1    n1     d      vdd    vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58           ; series pair, half strength
Xmp2    a      clk    n1     vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58           ; series pair, half strength
Xmn1    a      d      vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    ; short setup, line cells down to 110 ps

* precharge stage
Xmp3    b      clk    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    ; precharge within half a period
Xmn2    b      a      n2     vss  sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98       ; b falls before the output stage acts
Xmn3    n2     clk    vss    vss  sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98       ; b falls before the output stage acts

* output stage and clear
Xmp4    qb     b      vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    ; rise matched to fall
Xmn4    qb     clk    n3     vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58           ; stack of three, weaker than the precharge stage
Xmn5    n3     b      n4     vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58           ; stack of three, weaker than the precharge stage
Xmn6    n4     rstb   vss    vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58           ; clear cuts the pull-down
Xmp5    qb     rstb   vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    ; clear holds qb high
Xmp6    q      qb     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.7 l=0.15 ad=0.493 as=0.493 pd=3.98 ps=3.98       ; next latch, arbiter and select, 8 fF
Xmn7    q      qb     vss    vss  sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78       ; falling edge uncritical
.ends edge_detect_tspc

* ---------------------------------------------------------------
* Arbiter: which of two rising inputs came first
* ---------------------------------------------------------------

* Both inputs are low while the detector is cleared, which leaves x and y
* high. The first input to rise pulls its side low and locks out the other,
* and the state holds while both inputs stay high.
.subckt edge_detect_mutex a b q vdd vss
Xmp1    x      a      vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    ; symmetric halves, no offset
Xmp2    x      y      vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    ; symmetric halves, no offset
Xmn1    x      a      n1     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    ; input next to the output
Xmn2    n1     y      vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    ; cross-coupled
Xmp3    y      b      vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    ; symmetric halves, no offset
Xmp4    y      x      vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    ; symmetric halves, no offset
Xmn3    y      b      n2     vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    ; input next to the output
Xmn4    n2     x      vss    vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26    ; cross-coupled
Xmp5    yd     y      vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58       ; matches the load on x
Xmn5    yd     y      vss    vss  sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08    ; matches the load on x
Xmp6    q      x      vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58       ; route to the logic, 30 fF
Xmn6    q      x      vss    vss  sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08    ; route to the logic, 30 fF
.ends edge_detect_mutex

* ---------------------------------------------------------------
* Edge detector
* ---------------------------------------------------------------

.subckt edge_detect ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ref_aux fb arm sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10
+ d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d_verify d_audit vdd vss

* Receivers, equal on ref_aux and fb. The fb path is gated off while arm
* is low to save power, and a spurious edge when arm rises only clocks
* zeros into the spine latches.
Xref_in   ref_aux    vdd       ref_b    vdd vss edge_detect_nandin
Xref_buf  ref_b      ref_p     vdd vss edge_detect_invin
Xref_spn  ref_b      ref_s     vdd vss edge_detect_invin
Xfb_in    fb         armed     fb_b     vdd vss edge_detect_nandin
Xfb_buf   fb_b       fb_p      vdd vss edge_detect_invin
Xfb_dum   fb_b       fb_dummy  vdd vss edge_detect_invin

* arm resynchronised on the falling edge
Xarm      arm        ref_b     vdd   arm_s   vdd vss edge_detect_tspc
Xarmed_n  arm_s      armed_b   vdd vss edge_detect_inv
Xarmed    armed_b    armed     vdd vss edge_detect_invarm

* The window opens on the first rising edge after armed and closes on the
* next. The spine arbiters get their own close flop, clocked through a
* receiver equal to the fb one, so every gate delay but the guard cancels.
Xopen     armed      ref_p     armed open    vdd vss edge_detect_tspc
Xclose    open       ref_p     armed closed  vdd vss edge_detect_tspc
Xclose_s  open       ref_s     armed close_s vdd vss edge_detect_tspc

* tap latches in sequence
Xtap1     open       ph1       armed tap1    vdd vss edge_detect_tspc
Xtap2     tap1       ph2       armed tap2    vdd vss edge_detect_tspc
Xtap3     tap2       ph3       armed tap3    vdd vss edge_detect_tspc
Xtap4     tap3       ph4       armed tap4    vdd vss edge_detect_tspc
Xtap5     tap4       ph5       armed tap5    vdd vss edge_detect_tspc
Xtap6     tap5       ph6       armed tap6    vdd vss edge_detect_tspc
Xtap7     tap6       ph7       armed tap7    vdd vss edge_detect_tspc
Xtap8     tap7       ph8       armed tap8    vdd vss edge_detect_tspc
Xtap9     tap8       ph9       armed tap9    vdd vss edge_detect_tspc
Xtap10    tap9       ph10      armed tap10    vdd vss edge_detect_tspc

* selected tap
Xpick3    sel3       tap3      pick3_b vdd vss edge_detect_nand2
Xpick4    sel4       tap4      pick4_b vdd vss edge_detect_nand2
Xpick5    sel5       tap5      pick5_b vdd vss edge_detect_nand2
Xpick6    sel6       tap6      pick6_b vdd vss edge_detect_nand2
Xpick7    sel7       tap7      pick7_b vdd vss edge_detect_nand2
Xpick8    sel8       tap8      pick8_b vdd vss edge_detect_nand2
Xpick9    sel9       tap9      pick9_b vdd vss edge_detect_nand2
Xpick10   sel10      tap10     pick10_b vdd vss edge_detect_nand2
Xany_lo   pick3_b pick4_b pick5_b pick6_b any_lo_b vdd vss edge_detect_nand4
Xany_hi   pick7_b pick8_b pick9_b pick10_b any_hi_b vdd vss edge_detect_nand4
Xany_n    any_lo_b   any_hi_b  chosen_b vdd vss edge_detect_nor2
Xany      chosen_b   chosen    vdd vss edge_detect_inv

* spine guards and latches
Xguard_v  fb_p       fb_v      vdd vss edge_detect_guard_verify
Xguard_a  fb_v       fb_a      vdd vss edge_detect_guard_audit
Xverify   chosen     fb_v      armed spine_v vdd vss edge_detect_tspc
Xaudit    chosen     fb_a      armed spine_a vdd vss edge_detect_tspc

* arbiters against the closing edge
Xfirst1   tap1       closed    d1 vdd vss edge_detect_mutex
Xfirst2   tap2       closed    d2 vdd vss edge_detect_mutex
Xfirst3   tap3       closed    d3 vdd vss edge_detect_mutex
Xfirst4   tap4       closed    d4 vdd vss edge_detect_mutex
Xfirst5   tap5       closed    d5 vdd vss edge_detect_mutex
Xfirst6   tap6       closed    d6 vdd vss edge_detect_mutex
Xfirst7   tap7       closed    d7 vdd vss edge_detect_mutex
Xfirst8   tap8       closed    d8 vdd vss edge_detect_mutex
Xfirst9   tap9       closed    d9 vdd vss edge_detect_mutex
Xfirst10  tap10      closed    d10 vdd vss edge_detect_mutex
Xfirst_v  spine_v    close_s   d_verify vdd vss edge_detect_mutex
Xfirst_a  spine_a    close_s   d_audit vdd vss edge_detect_mutex

* close_s drives two arbiters, so each spine latch gets a second load
Xload_v   spine_v    vss       load_v   vdd vss edge_detect_nand2
Xload_a   spine_a    vss       load_a   vdd vss edge_detect_nand2

.ends edge_detect
