out_buffer testbench
* ---------------------------------------------------------------
* out_buffer.sp   Spine driver delay, spine edges and power
* ---------------------------------------------------------------
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include ../circuits/tap_convert.sp
.include ../circuits/replica_bias.sp
.include ../circuits/tap_mux.sp
.include ../circuits/out_buffer.sp
.include ../circuits/in_buffer.sp
.include ../circuits/line_input.sp

.param vdd=1.8
.param vctrl=1.3
.param period=2n
.param edge=150p

* ---------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------
Vdd  vdd  0 {vdd}
Vbuf vbuf 0 {vdd}
Vss  vss  0 0

* ---------------------------------------------------------------
* Selected tap: line tap stand-in, converter and mux
* ---------------------------------------------------------------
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

* ---------------------------------------------------------------
* Driver under test, spine and feedback receiver
* ---------------------------------------------------------------
Xout mux_out spine_out vbuf vss out_buffer
Cspine1 spine_out vss 100f
Rspine  spine_out spine_fb 100
Cspine2 spine_fb  vss 100f
Xfb spine_fb fb vdd vss in_buffer
Xfb_dummy fb fb_dummy_p fb_dummy_n vdd vss line_input
Cw_fb fb vss 15f

.options method=trap
.control
set num_threads=1
let failures = 0
tran 1p 9n 0 2p
let half = v(vdd)[0]/2
let lo = v(vdd)[0]*0.2
let hi = v(vdd)[0]*0.8

let tr = -1
let tf = -1
let sr = -1
let sf = -1
let ibuf = 1
meas tran tr trig v(mux_out) val=$&half rise=3 targ v(spine_fb) val=$&half rise=3
meas tran tf trig v(mux_out) val=$&half fall=3 targ v(spine_fb) val=$&half fall=3
meas tran sr trig v(spine_fb) val=$&lo rise=3 targ v(spine_fb) val=$&hi rise=3
meas tran sf trig v(spine_fb) val=$&hi fall=3 targ v(spine_fb) val=$&lo fall=3
meas tran ibuf avg i(Vbuf) from=4.5n to=8.5n
if tr = -1 or tf = -1 or sr = -1 or sf = -1 or ibuf = 1
  echo "out_buffer measure failed"
  let failures = failures + 1
end

let rise_ps = tr*1e12
let fall_ps = tf*1e12
let delay_max_ps = max(tr, tf)*1e12
let spine_rise_20_80_ps = sr*1e12
let spine_fall_80_20_ps = sf*1e12
let power_mw = -ibuf*v(vdd)[0]*1e3
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "delay_max_ps = $&delay_max_ps"
echo "spine_rise_20_80_ps = $&spine_rise_20_80_ps"
echo "spine_fall_80_20_ps = $&spine_fall_80_20_ps"
echo "power_mw = $&power_mw"
if failures > 0
  quit 1
end
.endc
.end
