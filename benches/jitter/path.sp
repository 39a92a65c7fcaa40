Colvane jitter: open path from the reference pin to the spine
* ---------------------------------------------------------------
* path.sp   Receiver, line, tap 7 converter, mux and spine driver
* ---------------------------------------------------------------
.include "@HEADER@"
.include "@NETLIST@"

Vdd vdd 0 {vdd}

* ---------------------------------------------------------------
* Reference pin: 100 ohm, 100 ps edges, rising crossings at 0.5 ns + n 2 ns
* ---------------------------------------------------------------
Vref   ref_source 0 @REFERENCE@
Rref   ref_source ref_in 100
Xref   ref_in ref vdd 0 in_buffer
Xaux   ref_in ref_aux vdd 0 in_buffer

* ---------------------------------------------------------------
* Line, converters, mux with tap 7 selected, spine driver and spine
* ---------------------------------------------------------------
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
Vsel3  sel3_source  0 0
Vsel4  sel4_source  0 0
Vsel5  sel5_source  0 0
Vsel6  sel6_source  0 0
Vsel7  sel7_source  0 {vdd}
Vsel8  sel8_source  0 0
Vsel9  sel9_source  0 0
Vsel10 sel10_source 0 0
Rsel3  sel3_source  sel3  100
Rsel4  sel4_source  sel4  100
Rsel5  sel5_source  sel5  100
Rsel6  sel6_source  sel6  100
Rsel7  sel7_source  sel7  100
Rsel8  sel8_source  sel8  100
Rsel9  sel9_source  sel9  100
Rsel10 sel10_source sel10 100
Xmux   mux3 mux4 mux5 mux6 mux7 mux8 mux9 mux10 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10
+ mux_out vdd 0 tap_mux
Xout   mux_out spine_out vdd 0 out_buffer
Cspine_near spine_out 0 100f
Rspine      spine_out spine_fb 100
Cspine_far  spine_fb 0 100f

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

* ---------------------------------------------------------------
* Control voltage
* ---------------------------------------------------------------
@CONTROL@

* macro wire estimates
@WIRES ref fb ref_aux vctrl vtop vbp mux1 mux2 mux3 mux4 mux5 mux6 mux7 mux8 mux9 mux10 lat1 lat2 lat3 lat4 lat5 lat6 lat7 lat8 lat9 lat10 mux_out ref_g fb_g pfd_rst up_hold startb sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10@

@EXTRA@

.options method=trap @OPTIONS@

.control
set num_threads=1
set noaskquit
@RUN@
quit 0
.endc
.end
