* ----------------------------------------------------------------------------
* colvane.sp   Top level of the Colvane analog macro
* ----------------------------------------------------------------------------
* Leaf blocks and delay_line are included by the testbench, never here.

.subckt colvane ref_in spine_out spine_fb setupb startb soft arm
+ sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 cap2 cap1 cap0
+ clk_div8 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d_verify d_audit rail_hi rail_lo vdd vss

* receivers, equal instances with equal loads
xref_buf  ref_in   ref     vdd vss in_buffer
xfb_buf   spine_fb fb      vdd vss in_buffer
xaux_buf  ref_in   ref_aux vdd vss in_buffer

* line, taps and converters
xline ref tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10
+ vctrl vbp vtop vdd vss delay_line
xconv1  tp1  tn1  mux1  lat1 vbp vdd vss tap_convert
xconv2  tp2  tn2  mux2  lat2 vbp vdd vss tap_convert
xconv3  tp3  tn3  mux3  lat3 vbp vdd vss tap_convert
xconv4  tp4  tn4  mux4  lat4 vbp vdd vss tap_convert
xconv5  tp5  tn5  mux5  lat5 vbp vdd vss tap_convert
xconv6  tp6  tn6  mux6  lat6 vbp vdd vss tap_convert
xconv7  tp7  tn7  mux7  lat7 vbp vdd vss tap_convert
xconv8  tp8  tn8  mux8  lat8 vbp vdd vss tap_convert
xconv9  tp9  tn9  mux9  lat9 vbp vdd vss tap_convert
xconv10 tp10 tn10 mux10 lat10 vbp vdd vss tap_convert

* selected tap to the spine
xmux mux3 mux4 mux5 mux6 mux7 mux8 mux9 mux10 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10
+ mux_out vdd vss tap_mux
xout mux_out spine_out vdd vss out_buffer

* edge detector and divider
xedge lat1 lat2 lat3 lat4 lat5 lat6 lat7 lat8 lat9 lat10 ref_aux fb arm
+ sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10
+ d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d_verify d_audit vdd vss edge_detect
xdiv ref_aux clk_div8 vdd vss div8

* start gate, PFD, pump and loop filter
xgate ref fb startb rail_lo ref_g fb_g pfd_rst up_hold vdd vss start_gate
xpfd ref_g fb_g pfd_rst up_hold up upb dn dnb vdd vss pfd
xpump up upb dn dnb vbp setupb soft vtop vctrl vdd vss charge_pump
xcap vctrl cap2 cap1 cap0 vtop vdd vss loop_cap
xrail vctrl vtop rail_hi rail_lo vdd vss rail_detect

* receiver balance
* Each receiver drives a line_input, a start_gate input and an edge_detect input,
* real or dummy, so the three see equal loads (about 65 fF with the route).
xref_dummy     ref vdd ref_dummy_y vdd vss edge_detect_nandin
xfb_dummy      fb fb_dummy_p fb_dummy_n vdd vss line_input
xaux_dummy_li  ref_aux aux_dummy_p aux_dummy_n vdd vss line_input
xaux_dummy_sg  ref_aux vss vss vss aux_dummy_ref_g aux_dummy_fb_g aux_dummy_rst aux_dummy_hold vdd vss start_gate

* wire estimates, 0.15 fF/um
cw_ref      ref      vss 15f
cw_fb       fb       vss 15f
cw_ref_aux  ref_aux  vss 15f
cw_mux_out  mux_out  vss 10f
cw_ref_g    ref_g    vss 5f
cw_fb_g     fb_g     vss 5f
cw_up       up       vss 5f
cw_upb      upb      vss 5f
cw_dn       dn       vss 5f
cw_dnb      dnb      vss 5f
cw_pfd_rst  pfd_rst  vss 5f
cw_up_hold  up_hold  vss 5f
cw_vctrl    vctrl    vss 30f
cw_vtop     vtop     vss 30f
cw_vbp      vbp      vss 30f
cw_clk_div8 clk_div8 vss 10f
cw_mux1    mux1    vss 15f
cw_mux2    mux2    vss 15f
cw_mux3    mux3    vss 15f
cw_mux4    mux4    vss 15f
cw_mux5    mux5    vss 15f
cw_mux6    mux6    vss 15f
cw_mux7    mux7    vss 15f
cw_mux8    mux8    vss 15f
cw_mux9    mux9    vss 15f
cw_mux10   mux10   vss 15f
cw_lat1    lat1    vss 10f
cw_lat2    lat2    vss 10f
cw_lat3    lat3    vss 10f
cw_lat4    lat4    vss 10f
cw_lat5    lat5    vss 10f
cw_lat6    lat6    vss 10f
cw_lat7    lat7    vss 10f
cw_lat8    lat8    vss 10f
cw_lat9    lat9    vss 10f
cw_lat10   lat10   vss 10f
* logic interface, routed across the macro
cw_d1        d1        vss 30f
cw_d2        d2        vss 30f
cw_d3        d3        vss 30f
cw_d4        d4        vss 30f
cw_d5        d5        vss 30f
cw_d6        d6        vss 30f
cw_d7        d7        vss 30f
cw_d8        d8        vss 30f
cw_d9        d9        vss 30f
cw_d10       d10       vss 30f
cw_d_verify  d_verify  vss 30f
cw_d_audit   d_audit   vss 30f
cw_rail_hi   rail_hi   vss 30f
cw_rail_lo   rail_lo   vss 30f
cw_setupb    setupb    vss 30f
cw_startb    startb    vss 30f
cw_soft      soft      vss 30f
cw_arm       arm       vss 30f
cw_sel3      sel3      vss 30f
cw_sel4      sel4      vss 30f
cw_sel5      sel5      vss 30f
cw_sel6      sel6      vss 30f
cw_sel7      sel7      vss 30f
cw_sel8      sel8      vss 30f
cw_sel9      sel9      vss 30f
cw_sel10     sel10     vss 30f
cw_cap2      cap2      vss 30f
cw_cap1      cap1      vss 30f
cw_cap0      cap0      vss 30f
.ends colvane
