tap_mux testbench
* ---------------------------------------------------------------
* tap_mux.sp   Mux delay and spread over the eight selections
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
.param sel3=1 sel4=0 sel5=0 sel6=0 sel7=0 sel8=0 sel9=0 sel10=0

* ---------------------------------------------------------------
* Supplies and selects
* ---------------------------------------------------------------
Vdd vdd 0 {vdd}
Vss vss 0 0
Vs3  s3  0 {sel3*vdd}
Vs4  s4  0 {sel4*vdd}
Vs5  s5  0 {sel5*vdd}
Vs6  s6  0 {sel6*vdd}
Vs7  s7  0 {sel7*vdd}
Vs8  s8  0 {sel8*vdd}
Vs9  s9  0 {sel9*vdd}
Vs10 s10 0 {sel10*vdd}

* ---------------------------------------------------------------
* Taps 3 to 10, each a converter on a line tap stand-in
* ---------------------------------------------------------------
* Every tap edge comes 150 ps after the one before, as along the line
* at vtop. Each tap sees 8 kohm and a next-cell gate load.
.subckt tap_mux_bench_tap ph vbp vdd vss vctrl=1.3 td=0
Vp sp 0 pulse(0 {vctrl} {td} 150p 150p 850p 2n)
Vn sn 0 pulse({vctrl} 0 {td} 150p 150p 850p 2n)
Rp sp tp 8k
Rn sn tn 8k
Cp tp vss 15f
Cn tn vss 15f
Xconv tp tn ph lat vbp vdd vss tap_convert
Clat lat vss 14f
Cw ph vss 15f
.ends tap_mux_bench_tap

* converter tail bias from one replica held at the line's control voltage
Vctrl vctrl_bias 0 {vctrl}
Xbias vctrl_bias vbp vtop vdd vss replica_bias

Xtap3  ph3 vbp vdd vss tap_mux_bench_tap vctrl={vctrl} td=0.5n
Xtap4  ph4 vbp vdd vss tap_mux_bench_tap vctrl={vctrl} td=0.65n
Xtap5  ph5 vbp vdd vss tap_mux_bench_tap vctrl={vctrl} td=0.8n
Xtap6  ph6 vbp vdd vss tap_mux_bench_tap vctrl={vctrl} td=0.95n
Xtap7  ph7 vbp vdd vss tap_mux_bench_tap vctrl={vctrl} td=1.1n
Xtap8  ph8 vbp vdd vss tap_mux_bench_tap vctrl={vctrl} td=1.25n
Xtap9  ph9 vbp vdd vss tap_mux_bench_tap vctrl={vctrl} td=1.4n
Xtap10 ph10 vbp vdd vss tap_mux_bench_tap vctrl={vctrl} td=1.55n

* ---------------------------------------------------------------
* Mux, spine driver, spine and feedback receiver
* ---------------------------------------------------------------
Xmux ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 s3 s4 s5 s6 s7 s8 s9 s10 mux_out vdd vss tap_mux
Cw_mux_out mux_out vss 10f
Xout mux_out spine_out vdd vss out_buffer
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
let delay_max = 0
let rise_max = 0
let rise_min = 1
let fall_max = 0
let fall_min = 1
foreach k 3 4 5 6 7 8 9 10
  alterparam sel3=0
  alterparam sel4=0
  alterparam sel5=0
  alterparam sel6=0
  alterparam sel7=0
  alterparam sel8=0
  alterparam sel9=0
  alterparam sel10=0
  alterparam sel$k=1
  reset
  tran 1p 8n 0 2p
  let half = v(vdd)[0]/2

  * Edges are read from the tap's own source edge after 4 ns, once every
  * enable register has settled from the operating point.
  let start = 4.5e-9 + ($k - 3)*150e-12
  let tr = -1
  let tf = -1
  meas tran tr trig v(ph$k) val=$&half td=$&start rise=1 targ v(mux_out) val=$&half td=$&start rise=1
  meas tran tf trig v(ph$k) val=$&half td=$&start fall=1 targ v(mux_out) val=$&half td=$&start fall=1
  if tr = -1 or tf = -1
    echo "measure failed with sel$k"
    let failures = failures + 1
  end
  let rise_ps = tr*1e12
  let fall_ps = tf*1e12
  echo "sel$k rise_ps = $&rise_ps"
  echo "sel$k fall_ps = $&fall_ps"
  let delay_max = max(delay_max, max(tr, tf))
  let rise_max = max(rise_max, tr)
  let rise_min = min(rise_min, tr)
  let fall_max = max(fall_max, tf)
  let fall_min = min(fall_min, tf)
end

let delay_max_ps = delay_max*1e12
let path_spread_ps = max(rise_max - rise_min, fall_max - fall_min)*1e12
echo "delay_max_ps = $&delay_max_ps"
echo "path_spread_ps = $&path_spread_ps"
if failures > 0
  quit 1
end
.endc
.end
