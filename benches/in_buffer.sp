in_buffer testbench
* ---------------------------------------------------------------
* in_buffer.sp   Matching of the ref, fb and aux receivers
* ---------------------------------------------------------------
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include ../circuits/in_buffer.sp
.include ../circuits/line_input.sp
.include ../circuits/start_gate.sp
.include ../circuits/edge_detect.sp
.include ../circuits/div8.sp
.include ../circuits/tap_convert.sp
.include ../circuits/replica_bias.sp
.include ../circuits/tap_mux.sp
.include ../circuits/out_buffer.sp

.param vdd=1.8
.param vctrl=1.3
.param period=2n
.param edge=150p

* ---------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------
Vdd vdd 0 {vdd}
Vrx vrx 0 {vdd}
Vss vss 0 0

* ---------------------------------------------------------------
* Reference pin, 100 ohm and 100 ps edges
* ---------------------------------------------------------------
Vclk clk 0 pulse(0 {vdd} 0.5n 100p 100p {period/2-100p} {period})
Rclk clk ref_in 100

* ---------------------------------------------------------------
* Spine edge for the feedback receiver
* ---------------------------------------------------------------
* A tap stand-in drives the real converter, mux and spine driver, so
* spine_fb carries the edge that the loop closes on.
Vtp tp_src 0 pulse(0 {vctrl} 0.5n {edge} {edge} {period/2-edge} {period})
Vtn tn_src 0 pulse({vctrl} 0 0.5n {edge} {edge} {period/2-edge} {period})
Rtp tp_src tp 8k
Rtn tn_src tn 8k
Ctp tp vss 15f
Ctn tn vss 15f
* converter tail bias from a replica held at the line's control voltage
Vctrl vctrl_bias 0 {vctrl}
Xbias vctrl_bias vbp vtop vdd vss replica_bias
Xconv tp tn ph7 lat7 vbp vdd vss tap_convert
Cw_ph7  ph7  vss 15f
Cw_lat7 lat7 vss 14f
Xmux vss vss vss vss ph7 vss vss vss vss vss vss vss vdd vss vss vss mux_out vdd vss tap_mux
Cw_mux_out mux_out vss 10f
Xout mux_out spine_out vdd vss out_buffer
Cspine1 spine_out vss 100f
Rspine  spine_out spine_fb 100
Cspine2 spine_fb  vss 100f

* ---------------------------------------------------------------
* The three receivers
* ---------------------------------------------------------------
Xref ref_in   ref     vrx vss in_buffer
Xfb  spine_fb fb      vrx vss in_buffer
Xaux ref_in   ref_aux vrx vss in_buffer

* ---------------------------------------------------------------
* Real loads
* ---------------------------------------------------------------
* The line input is loaded by a cap equal to the first cell's gates
* and route, which leaves its input capacitance unchanged.
Xline ref line_p line_n vdd vss line_input
Cline_p line_p vss 22f
Cline_n line_n vss 22f
Xgate ref fb vdd vss ref_g fb_g pfd_rst up_hold vdd vss start_gate
Cw_ref_g ref_g vss 5f
Cw_fb_g  fb_g  vss 5f
Xedge vss vss vss vss vss vss vss vss vss vss ref_aux fb vdd
+ vss vss vss vss vss vss vss vss
+ d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d_verify d_audit vdd vss edge_detect
Xdiv ref_aux clk_div8 vdd vss div8
Cw_clk_div8 clk_div8 vss 10f
Cw_ref     ref     vss 15f
Cw_fb      fb      vss 15f
Cw_ref_aux ref_aux vss 15f

* ---------------------------------------------------------------
* Dummy loads that equalise the receivers
* ---------------------------------------------------------------
* ref carries an edge_detect receiver gate like those on fb and ref_aux,
* fb a line_input with open outputs, and aux a line_input and a
* start_gate held in reset. Each receiver then drives about 65 fF.
Xref_dummy_edge ref vdd ref_dummy_b vdd vss edge_detect_nandin
Xfb_dummy_line  fb fb_dummy_p fb_dummy_n vdd vss line_input
Xaux_dummy_line ref_aux aux_dummy_p aux_dummy_n vdd vss line_input
Xaux_dummy_gate ref_aux vss vss vss aux_dummy_g aux_dummy_f aux_dummy_r aux_dummy_h vdd vss start_gate

.options method=trap
.control
set num_threads=1
let failures = 0
tran 1p 11n 0 2p
let half = v(vdd)[0]/2

* delays, third and fourth periods
let ref_r = -1
let ref_f = -1
let fb_r = -1
let fb_f = -1
let aux_r = -1
let aux_f = -1
let irx = 1
meas tran ref_r trig v(ref_in)   val=$&half rise=4 targ v(ref)     val=$&half rise=4
meas tran ref_f trig v(ref_in)   val=$&half fall=4 targ v(ref)     val=$&half fall=4
meas tran fb_r  trig v(spine_fb) val=$&half rise=4 targ v(fb)      val=$&half rise=4
meas tran fb_f  trig v(spine_fb) val=$&half fall=4 targ v(fb)      val=$&half fall=4
meas tran aux_r trig v(ref_in)   val=$&half rise=4 targ v(ref_aux) val=$&half rise=4
meas tran aux_f trig v(ref_in)   val=$&half fall=4 targ v(ref_aux) val=$&half fall=4
meas tran irx avg i(Vrx) from=6.5n to=10.5n
if ref_r = -1 or ref_f = -1 or fb_r = -1 or fb_f = -1 or aux_r = -1 or aux_f = -1 or irx = 1
  echo "in_buffer measure failed"
  let failures = failures + 1
end

let ref_rise_ps = ref_r*1e12
let ref_fall_ps = ref_f*1e12
let fb_rise_ps  = fb_r*1e12
let fb_fall_ps  = fb_f*1e12
let aux_rise_ps = aux_r*1e12
let aux_fall_ps = aux_f*1e12
let rise_spread = max(max(ref_r, fb_r), aux_r) - min(min(ref_r, fb_r), aux_r)
let fall_spread = max(max(ref_f, fb_f), aux_f) - min(min(ref_f, fb_f), aux_f)
let mismatch_ps = max(rise_spread, fall_spread)*1e12
let delay_max_ps = max(max(max(ref_r, ref_f), max(fb_r, fb_f)), max(aux_r, aux_f))*1e12
let power_three_mw = -irx*v(vdd)[0]*1e3
echo "ref_rise_ps = $&ref_rise_ps"
echo "ref_fall_ps = $&ref_fall_ps"
echo "fb_rise_ps = $&fb_rise_ps"
echo "fb_fall_ps = $&fb_fall_ps"
echo "aux_rise_ps = $&aux_rise_ps"
echo "aux_fall_ps = $&aux_fall_ps"
echo "delay_max_ps = $&delay_max_ps"
echo "mismatch_ps = $&mismatch_ps"
echo "power_three_mw = $&power_three_mw"
if failures > 0
  quit 1
end
.endc
.end
