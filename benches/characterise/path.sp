Colvane characterisation: fixed path from the reference pin to spine_fb
* ---------------------------------------------------------------
* path.sp   Receiver, line, converter, mux, spine driver at 500 MHz
* ---------------------------------------------------------------
.include "@HEADER@"
.include "@NETLIST@"

.csparam vdd_cs = {vdd}

Vdd vdd 0 {vdd}

* ---------------------------------------------------------------
* Reference pin: 100 ohm, 100 ps edges, rising crossings at 0.5 ns + n 2 ns
* ---------------------------------------------------------------
Vref   ref_source 0 pulse(0 {vdd} 0.45n 100p 100p 0.9n 2n)
Rref   ref_source ref_in 100
Xref   ref_in ref vdd 0 in_buffer
Xaux   ref_in ref_aux vdd 0 in_buffer

* ---------------------------------------------------------------
* Line, converters, mux with tap 3 selected, spine driver and spine
* ---------------------------------------------------------------
Vctrl  vctrl 0 1.2
Xline  ref tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10
+ vctrl vbp vtop vdd 0 delay_line
Xconv1  tp1  tn1  mux1  lat1 vbp vdd 0 tap_convert
Xconv2  tp2  tn2  mux2  lat2 vbp vdd 0 tap_convert
Xconv3  tp3  tn3  mux3  lat3 vbp vdd 0 tap_convert
Xconv4  tp4  tn4  mux4  lat4 vbp vdd 0 tap_convert
Xconv5  tp5  tn5  mux5  lat5 vbp vdd 0 tap_convert
Xconv6  tp6  tn6  mux6  lat6 vbp vdd 0 tap_convert
Xconv7  tp7  tn7  mux7  lat7 vbp vdd 0 tap_convert
Xconv8  tp8  tn8  mux8  lat8 vbp vdd 0 tap_convert
Xconv9  tp9  tn9  mux9  lat9 vbp vdd 0 tap_convert
Xconv10 tp10 tn10 mux10 lat10 vbp vdd 0 tap_convert
@SELECT@
Xmux   mux3 mux4 mux5 mux6 mux7 mux8 mux9 mux10 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10
+ mux_out vdd 0 tap_mux
Xout   mux_out spine_out vdd 0 out_buffer
Cspine_near spine_out 0 100f
Rspine      spine_out spine_fb 100
Cspine_far  spine_fb 0 100f

* Tap k's latch output drives its window flip-flop's clock, held clear
* as when the detector is disarmed; the other latch outputs carry their
* wire only.
Xlatch 0 lat@FLIP_TAP@ 0 latch_q vdd 0 edge_detect_tspc

* ---------------------------------------------------------------
* Feedback receiver and the receivers' loads
* ---------------------------------------------------------------
Xfb      spine_fb fb vdd 0 in_buffer
Vstartb  startb_source 0 {vdd}
Rstartb  startb_source startb 100
Xgate    ref fb startb 0 ref_g fb_g pfd_rst up_hold vdd 0 start_gate
Xrefdum  ref vdd ref_dummy_y vdd 0 edge_detect_nandin
Xfbin    fb 0 fb_b vdd 0 edge_detect_nandin
Xfbdum   fb fb_dummy_p fb_dummy_n vdd 0 line_input

* macro wire estimates
@WIRES ref fb ref_aux vctrl vtop vbp mux1 mux2 mux3 mux4 mux5 mux6 mux7 mux8 mux9 mux10 lat1 lat2 lat3 lat4 lat5 lat6 lat7 lat8 lat9 lat10 mux_out ref_g fb_g pfd_rst up_hold startb sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10@

* Operating points go straight to gmin stepping, with gmin at 0.1 nS, far
* below every current measured: the default search took several seconds
* an operating point at ff_n40C_1v89 on the bias and edge decks.
.options method=trap klu gmin=1e-10 noopiter

.control
set num_threads=1
set noaskquit
let vsup = $&vdd_cs
let half = vsup / 2
let bad = 0
let levels = vector(2) * 0
let levels[0] = @VTOP@
let levels[1] = @V_MID@
let cell_est = vector(2) * 0
let cell_est[0] = 1.1 * @CELL_VTOP@
let cell_est[1] = 1.1 * @CELL_MID@
let k = 0
let per = 2e-9

* ---------------------------------------------------------------
* Third rising edge at vtop and at v_mid
* ---------------------------------------------------------------
* The mux's enable registers may come out of the operating point with a
* leg other than tap 3 on, which then holds tap 3 off until its own tap
* has fallen, so the first two edges are not used.
* Edges are found in turn from the pin: the line's input, taps 1 to
* 10, the spine after tap 3 and tap k's latch output after tap k.
* line_input drives the first cell harder than a cell drives the next,
* so t_in is taken to tap 1 less one regular cell (taps 2 to 10), and
* tap k then comes t_in + k cells after the pin.
while k lt 2
  let vnow = levels[k]
  alter vctrl dc = $&vnow
  let stop = 5e-9 + 11 * cell_est[k] * 1e-12
  tran 5p $&stop 0 20p
  let e = vector(11) * 0
  let t_pin = -1
  meas tran t_pin when v(ref_in)=$&half rise=3
  let t_prev = t_pin
  let ok = t_pin gt 0
  let xin = v(xline.tp0) - v(xline.tn0)
  let t_now = -1
  meas tran t_now when xin=0 rise=1 td=$&t_prev
  if t_now le t_prev
    let ok = 0
  end
  let e[0] = t_now
  let t_prev = t_now
  foreach j 1 2 3 4 5 6 7 8 9 10
    let x$j = v(tp$j) - v(tn$j)
    let t_now = -1
    meas tran t_now when x$j=0 rise=1 td=$&t_prev
    if t_now le t_prev or t_now - t_prev gt per / 2
      let ok = 0
    end
    let e[$j] = t_now
    let t_prev = t_now
  end
  let t_spine = -1
  let t_lat = -1
  let t3 = e[3]
  let tk = e[@FLIP_TAP@]
  meas tran t_spine when v(spine_fb)=$&half rise=1 td=$&t3
  meas tran t_lat when v(lat@FLIP_TAP@)=$&half rise=1 td=$&tk
  if t_spine le t3 or t_lat le tk
    let ok = 0
  end
  let cell_ps = (e[10] - e[2]) / 8 * 1e12
  let t_in_ps = (e[1] - t_pin) * 1e12 - cell_ps
  let t_input_ps = (e[0] - t_pin) * 1e12
  let t_post_ps = (t_spine - t3) * 1e12
  let t_lat_ps = (t_lat - tk) * 1e12
  let latency_ps = (t_spine - t_pin) * 1e12
  let first_cells_ps = (e[3] - e[0]) * 1e12
  let cell1_ps = (e[1] - e[0]) * 1e12
  let cell2_ps = (e[2] - e[1]) * 1e12
  if k eq 0
    echo "t_in_vtop_ps = $&t_in_ps"
    echo "t_input_vtop_ps = $&t_input_ps"
    echo "t_post_vtop_ps = $&t_post_ps"
    echo "t_lat_vtop_ps = $&t_lat_ps"
    echo "cell_vtop_500_ps = $&cell_ps"
    echo "latency_tap3_vtop_ps = $&latency_ps"
    echo "cells_1_to_3_vtop_ps = $&first_cells_ps"
    echo "cell_1_vtop_ps = $&cell1_ps"
    echo "cell_2_vtop_ps = $&cell2_ps"
  else
    echo "t_in_mid_ps = $&t_in_ps"
    echo "t_post_mid_ps = $&t_post_ps"
    echo "t_lat_mid_ps = $&t_lat_ps"
    echo "cell_mid_500_ps = $&cell_ps"
    echo "latency_tap3_mid_ps = $&latency_ps"
  end
  set run_plot = $curplot
  setplot const
  let ok = {$run_plot}.ok
  if ok lt 1
    echo "error: an edge is missing at vctrl = $&vnow V"
    let bad = 1
  end
  destroy $run_plot
  let k = k + 1
end

if bad gt 0
  echo "error: path measures failed"
  quit 1
end
echo "path deck done"
quit 0
.endc
.end
