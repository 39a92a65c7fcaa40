line_vctrl_step testbench
* ---------------------------------------------------------------
* line_vctrl_step.sp   Line delay after a pump step of vctrl
* ---------------------------------------------------------------
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include ../circuits/in_buffer.sp
.include ../circuits/line_input.sp
.include ../circuits/delay_cell.sp
.include ../circuits/replica_bias.sp
.include ../circuits/tap_convert.sp
.include ../circuits/edge_detect.sp
.include ../circuits/start_gate.sp
.include ../circuits/charge_pump.sp
.include ../circuits/loop_cap.sp
.include ../circuits/rail_detect.sp
.include ../circuits/delay_line.sp

.param vdd=1.8
.csparam vdd_cs = {vdd}

* ---------------------------------------------------------------
* Supply and reference pin
* ---------------------------------------------------------------
* Five cycles from one generator, then the rest from a second in
* series, whose delay the control block moves for the phase step.
Vdd    vdd 0 {vdd}
Vref   ref_source ref_late 0 pulse(0 {vdd} 0.45n 100p 100p 900p 2n 5)
Vlate  ref_late 0 pulse(0 {vdd} 10.45n 100p 100p 900p 2n)
Rref   ref_source ref_in 100
Xref   ref_in ref vdd 0 in_buffer
Xrefdum  ref vdd ref_dummy_y vdd 0 edge_detect_nandin
Xrefgate ref 0 0 0 gate_ref_g gate_fb_g gate_rst gate_hold vdd 0 start_gate

* ---------------------------------------------------------------
* Line and its converters
* ---------------------------------------------------------------
Xline  ref tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10
+ vctrl vbp vtop vdd 0 delay_line
Xconv1  tp1  tn1  mux1  lat1  vbp vdd 0 tap_convert
Xconv2  tp2  tn2  mux2  lat2  vbp vdd 0 tap_convert
Xconv3  tp3  tn3  mux3  lat3  vbp vdd 0 tap_convert
Xconv4  tp4  tn4  mux4  lat4  vbp vdd 0 tap_convert
Xconv5  tp5  tn5  mux5  lat5  vbp vdd 0 tap_convert
Xconv6  tp6  tn6  mux6  lat6  vbp vdd 0 tap_convert
Xconv7  tp7  tn7  mux7  lat7  vbp vdd 0 tap_convert
Xconv8  tp8  tn8  mux8  lat8  vbp vdd 0 tap_convert
Xconv9  tp9  tn9  mux9  lat9  vbp vdd 0 tap_convert
Xconv10 tp10 tn10 mux10 lat10 vbp vdd 0 tap_convert

* ---------------------------------------------------------------
* Pump, loop capacitor and rail detector on vctrl
* ---------------------------------------------------------------
* The PFD's four outputs come from PWL sources through 100 ohm. They
* idle until the control block writes the step's pulse into them.
Vup     up_source  0 pwl(0 0 1 0)
Vupb    upb_source 0 pwl(0 {vdd} 1 {vdd})
Vdn     dn_source  0 pwl(0 0 1 0)
Vdnb    dnb_source 0 pwl(0 {vdd} 1 {vdd})
Rup     up_source  up  100
Rupb    upb_source upb 100
Rdn     dn_source  dn  100
Rdnb    dnb_source dnb 100
Vsetupb setupb_source 0 {vdd}
Rsetupb setupb_source setupb 100
Vsoft   soft_source 0 0
Rsoft   soft_source soft 100
Xpump   up upb dn dnb vbp setupb soft vtop vctrl vdd 0 charge_pump

Vcap2  cap2_source 0 0
Vcap1  cap1_source 0 0
Vcap0  cap0_source 0 0
Rcap2  cap2_source cap2 100
Rcap1  cap1_source cap1 100
Rcap0  cap0_source cap0 100
Xcap   vctrl cap2 cap1 cap0 vtop vdd 0 loop_cap

Xrail   vctrl vtop rail_hi rail_lo vdd 0 rail_detect
Xlo_gate rail_lo_gate rail_lo vdd 0 start_gate_static

* Weak preset of vctrl. With the loop capacitor its time constant is
* several microseconds, so a 10 mV step decays by under 0.05 mV in
* the run, and the control block trims the source for the leakage.
Vhold  hold_source 0 1.3
Rhold  hold_source vctrl 10meg

* ---------------------------------------------------------------
* Macro wire estimates
* ---------------------------------------------------------------
Cw_ref     ref     0 15f
Cw_vctrl   vctrl   0 30f
Cw_vtop    vtop    0 30f
Cw_vbp     vbp     0 30f
Cw_up      up      0 5f
Cw_upb     upb     0 5f
Cw_dn      dn      0 5f
Cw_dnb     dnb     0 5f
Cw_setupb  setupb  0 30f
Cw_soft    soft    0 30f
Cw_cap2    cap2    0 30f
Cw_cap1    cap1    0 30f
Cw_cap0    cap0    0 30f
Cw_rail_hi rail_hi 0 30f
Cw_rail_lo rail_lo 0 30f
Cw_mux1    mux1    0 15f
Cw_mux2    mux2    0 15f
Cw_mux3    mux3    0 15f
Cw_mux4    mux4    0 15f
Cw_mux5    mux5    0 15f
Cw_mux6    mux6    0 15f
Cw_mux7    mux7    0 15f
Cw_mux8    mux8    0 15f
Cw_mux9    mux9    0 15f
Cw_mux10   mux10   0 15f
Cw_lat1    lat1    0 10f
Cw_lat2    lat2    0 10f
Cw_lat3    lat3    0 10f
Cw_lat4    lat4    0 10f
Cw_lat5    lat5    0 10f
Cw_lat6    lat6    0 10f
Cw_lat7    lat7    0 10f
Cw_lat8    lat8    0 10f
Cw_lat9    lat9    0 10f
Cw_lat10   lat10   0 10f

.options method=trap

.control
set num_threads=1
set noaskquit

* persistent values live in the const plot
let vsup = $&vdd_cs
let half = vsup / 2
let period = 2e-9
let bad = 0
let tap = 0
let code = 0
let vpre = 0

* ---------------------------------------------------------------
* Corner: lock tap, capacitor code and lock vctrl of the loop
* ---------------------------------------------------------------
if abs(vsup - 1.8) lt 0.005
  let tap = 7
  let code = 4
  let vpre = 1.325
end
if abs(vsup - 1.71) lt 0.005
  let tap = 4
  let code = 1
  let vpre = 1.258
end
if abs(vsup - 1.89) lt 0.005
  let tap = 10
  let code = 7
  let vpre = 1.264
end
if tap eq 0
  echo "ERROR: supply $&vsup V matches no corner of the loop"
  quit 1
end
set tk = "$&tap"
echo "corner_tap = $&tap"
echo "cap_code = $&code"
let bit2 = floor(code / 4)
let bit1 = floor((code - 4 * bit2) / 2)
let bit0 = code - 4 * bit2 - 2 * bit1
let v2 = bit2 * vsup
let v1 = bit1 * vsup
let v0 = bit0 * vsup
alter vcap2 dc = $&v2
alter vcap1 dc = $&v1
alter vcap0 dc = $&v0

* Edges -1 to 6 leave the pin on rises 4 to 11. The step comes at
* rise 6, which launches edge 1. Window n of the bias levels is the
* period that ends n periods after the step edge reaches the line.
let nedge = 8
let nwin = 9
let first_rise = 4
let step_rise = 6
let tstop = 28e-9
let dest_k = 0
let dest_10 = 0
let tref_step = 0
let target = vpre
let hold = vpre
let vpost = 0
let vbp_op_a = 0
let vbp_op_b = 0
let vc_dip = 0
foreach name dk_a dk_d dk_p dk_b dc_a dc_d dc_p dc_b d10_a d10_d d10_p d10_b
  let $name = vector(nedge) * 0
end
foreach name vk_a vk_d vk_p vk_b v10_a v10_d v10_p v10_b
  let $name = vector(nedge) * 0
end
foreach name pc_a pc_d pb_a pb_d
  let $name = vector(nwin) * 0
end

* ---------------------------------------------------------------
* Runs: static at the preset, pump step, phase step, static after
* ---------------------------------------------------------------
* Run 1 gives the step edge a DN pulse from 100 ps before it reaches
* the line and an UP pulse from that moment, both reset 250 ps later,
* as the PFD does for feedback 100 ps early. Run 2 is the loop's own
* case: every edge from the step on leaves the pin 100 ps late, DN
* starts at the old time and UP with the late edge.
let run = 0
while run lt 4
  setplot const

  let idle_hi = vsup
  let late = 10.45e-9
  alter @vup[pwl] = [ 0 0 1 0 ]
  alter @vdn[pwl] = [ 0 0 1 0 ]
  alter @vupb[pwl] = [ 0 $&idle_hi 1 $&idle_hi ]
  alter @vdnb[pwl] = [ 0 $&idle_hi 1 $&idle_hi ]
  let target = vpre
  if run eq 1 or run eq 2
    let shift = 0
    if run eq 2
      let shift = 100e-12
    end
    let late = 10.45e-9 + shift
    let dn_on = tref_step + shift - 100e-12
    let up_on = tref_step + shift
    let off = up_on + 250e-12
    let a1 = dn_on - 25e-12
    let a2 = dn_on + 25e-12
    let b1 = up_on - 25e-12
    let b2 = up_on + 25e-12
    let c1 = off - 25e-12
    let c2 = off + 25e-12
    alter @vdn[pwl] = [ 0 0 $&a1 0 $&a2 $&vsup $&c1 $&vsup $&c2 0 ]
    alter @vdnb[pwl] = [ 0 $&vsup $&a1 $&vsup $&a2 0 $&c1 0 $&c2 $&vsup ]
    alter @vup[pwl] = [ 0 0 $&b1 0 $&b2 $&vsup $&c1 $&vsup $&c2 0 ]
    alter @vupb[pwl] = [ 0 $&vsup $&b1 $&vsup $&b2 0 $&c1 0 $&c2 $&vsup ]
  end
  alter @vlate[pulse] = [ 0 $&vsup $&late 100p 100p 900p 2n ]
  if run eq 3
    let target = vpost
  end

  * preset: trim the hold source for the leakage on vctrl
  let hold = target
  let h = 0
  while h lt 3
    alter vhold dc = $&hold
    op
    let vc_op = v(vctrl)
    let vbp_now = v(vbp)
    set op_plot = $curplot
    setplot const
    let hold = hold + target - {$op_plot}.vc_op
    if run eq 0
      let vbp_op_a = {$op_plot}.vbp_now
    end
    if run eq 3
      let vbp_op_b = {$op_plot}.vbp_now
    end
    destroy $op_plot
    let h = h + 1
  end
  if abs(hold - target) gt 0.2
    echo "ERROR: vctrl preset needs more than 200 mV of trim"
    let bad = 1
  end
  alter vhold dc = $&hold

  tran 5p $&tstop 0 5p
  set run_plot = $curplot

  * first run: the edge delays that place the windows, and the step edge
  if run eq 0
    let tin = 0
    meas tran tin when v(ref_in)=$&half rise=$&first_rise
    let tprev = tin
    foreach j 1 2 3 4 5 6 7 8 9 10
      let dd = v(tp$j) - v(tn$j)
      let tj = 0
      meas tran tj when dd=0 rise=1 td=$&tprev
      if tj le tprev
        echo "ERROR: tap $j edge missing at the preset"
        let const.bad = 1
      end
      let t$j = tj
      let tprev = tj
    end
    let dk_now = t$tk - tin
    let d10_now = t10 - tin
    let tstep_ref = 0
    meas tran tstep_ref when v(ref)=$&half rise=$&step_rise
    setplot const
    let dest_k = {$run_plot}.dk_now
    let dest_10 = {$run_plot}.d10_now
    let tref_step = {$run_plot}.tstep_ref
    setplot $run_plot
    if tref_step le 0
      echo "ERROR: reference edge of the step not found"
      let const.bad = 1
    end
  end

  * delay from the pin to tap k, its converter and tap 10, and vctrl
  * over each flight
  let ddk = v(tp$tk) - v(tn$tk)
  let dd10 = v(tp10) - v(tn10)
  let dk = vector(nedge) * 0
  let dc = vector(nedge) * 0
  let d10 = vector(nedge) * 0
  let vk = vector(nedge) * 0
  let v10 = vector(nedge) * 0
  let e = 0
  while e lt nedge
    let r = first_rise + e
    let tin = 0
    let tl = 0
    meas tran tin when v(ref_in)=$&half rise=$&r
    meas tran tl when v(ref)=$&half rise=$&r
    if tin le 0 or tl le tin
      echo "ERROR: reference edge $&r not found"
      let const.bad = 1
    end
    let wk = tin + dest_k - period / 2
    let w10 = tin + dest_10 - period / 2
    let tak = 0
    let ta10 = 0
    meas tran tak when ddk=0 rise=1 td=$&wk
    meas tran ta10 when dd10=0 rise=1 td=$&w10
    if tak le wk or tak gt wk + period
      echo "ERROR: tap $tk edge of rise $&r outside its window"
      let const.bad = 1
      let tak = wk + period / 2
    end
    if ta10 le w10 or ta10 gt w10 + period
      echo "ERROR: tap 10 edge of rise $&r outside its window"
      let const.bad = 1
      let ta10 = w10 + period / 2
    end
    let tck = 0
    meas tran tck when v(mux$tk)=$&half cross=1 td=$&tak
    if tck le tak or tck gt tak + period / 2
      echo "ERROR: converter $tk edge of rise $&r not found"
      let const.bad = 1
    end
    let mk = 0
    let m10 = 0
    meas tran mk avg v(vctrl) from=$&tl to=$&tak
    meas tran m10 avg v(vctrl) from=$&tl to=$&ta10
    if mk le 0 or m10 le 0
      echo "ERROR: vctrl over the flight of rise $&r not measured"
      let const.bad = 1
    end
    let dk[e] = tak - tin
    let dc[e] = tck - tin
    let d10[e] = ta10 - tin
    let vk[e] = mk
    let v10[e] = m10
    let e = e + 1
  end

  * vctrl and vbp averaged over whole periods around the step
  let pc = vector(nwin) * 0
  let pb = vector(nwin) * 0
  let w = 0
  while w lt nwin
    let wa = tref_step + (w - 1) * period
    let wb = wa + period
    let ac = 0
    let ab = 0
    meas tran ac avg v(vctrl) from=$&wa to=$&wb
    meas tran ab avg v(vbp) from=$&wa to=$&wb
    if ac le 0 or ab le 0
      echo "ERROR: bias levels of window $&w not measured"
      let const.bad = 1
    end
    let pc[w] = ac
    let pb[w] = ab
    let w = w + 1
  end
  if run eq 1
    let ws = tref_step - period
    let we = tref_step + 2 * period
    let vcmin = 0
    meas tran vcmin min v(vctrl) from=$&ws to=$&we
    if vcmin le 0
      echo "ERROR: vctrl dip not measured"
      let const.bad = 1
    end
  end

  setplot const
  if run eq 0
    let dk_a = {$run_plot}.dk
    let dc_a = {$run_plot}.dc
    let d10_a = {$run_plot}.d10
    let vk_a = {$run_plot}.vk
    let v10_a = {$run_plot}.v10
    let pc_a = {$run_plot}.pc
    let pb_a = {$run_plot}.pb
  end
  if run eq 1
    let dk_d = {$run_plot}.dk
    let dc_d = {$run_plot}.dc
    let d10_d = {$run_plot}.d10
    let vk_d = {$run_plot}.vk
    let v10_d = {$run_plot}.v10
    let pc_d = {$run_plot}.pc
    let pb_d = {$run_plot}.pb
    let vc_dip = {$run_plot}.vcmin
    let vpost = (pc_d[nwin - 1] + pc_d[nwin - 2] + pc_d[nwin - 3]) / 3
  end
  if run eq 2
    let dk_p = {$run_plot}.dk
    let dc_p = {$run_plot}.dc
    let d10_p = {$run_plot}.d10
    let vk_p = {$run_plot}.vk
    let v10_p = {$run_plot}.v10
  end
  if run eq 3
    let dk_b = {$run_plot}.dk
    let dc_b = {$run_plot}.dc
    let d10_b = {$run_plot}.d10
    let vk_b = {$run_plot}.vk
    let v10_b = {$run_plot}.v10
  end
  destroy $run_plot
  let run = run + 1
end

* ---------------------------------------------------------------
* Step and the lag of vbp
* ---------------------------------------------------------------
* Both responses are taken against the static run, which removes the
* line's own start-up drift, and normalised to their last three
* windows. For a first-order lag the area between the two normalised
* responses is its time constant, whatever the shape of the step, and
* whole periods cancel the ripple of the running line.
setplot const
let dcw = pc_d - pc_a
let dbw = pb_d - pb_a
let dc_end = (dcw[nwin - 1] + dcw[nwin - 2] + dcw[nwin - 3]) / 3
let db_end = (dbw[nwin - 1] + dbw[nwin - 2] + dbw[nwin - 3]) / 3
if abs(dc_end) lt 2e-3 or abs(db_end) lt 0.2e-3
  echo "ERROR: the step moved vctrl or vbp too little to time the lag"
  let bad = 1
  let dc_end = 1
  let db_end = 1
end
let lagsum = 0
let w = 0
while w lt nwin
  let lagsum = lagsum + dcw[w] / dc_end - dbw[w] / db_end
  let w = w + 1
end
let vctrl_preset_mv = pc_a[0] * 1000
let vctrl_step_mv = dc_end * 1000
let vctrl_dip_mv = (vc_dip - pc_a[0]) * 1000
let vbp_step_mv = db_end * 1000
let vbp_static_step_mv = (vbp_op_b - vbp_op_a) * 1000
let vbp_lag_ps = lagsum * period * 1e12
echo "vctrl_preset_mv = $&vctrl_preset_mv"
echo "vctrl_step_mv = $&vctrl_step_mv"
echo "vctrl_dip_mv = $&vctrl_dip_mv"
echo "vbp_step_mv = $&vbp_step_mv"
echo "vbp_static_step_mv = $&vbp_static_step_mv"
echo "vbp_lag_ps = $&vbp_lag_ps"

* ---------------------------------------------------------------
* Edges after the step
* ---------------------------------------------------------------
* The static delay of an edge is interpolated between the two static
* runs at the mean vctrl over that edge's own flight, so the pump's
* transient and any later drift count as vctrl the edge saw. The
* excess is the rest: dynamic change less static change.
foreach case 0 1
  if $case = 0
    set pre = ""
    let xk = dk_d
    let xc = dc_d
    let x10 = d10_d
    let yk = vk_d
    let y10 = v10_d
  else
    set pre = "phase_"
    let xk = dk_p
    let xc = dc_p
    let x10 = d10_p
    let yk = vk_p
    let y10 = v10_p
  end
  let e = 1
  while e lt nedge
    let n = e - 1
    set nn = "$&n"
    let span_k = vk_b[e] - vk_a[e]
    let span_10 = v10_b[e] - v10_a[e]
    if abs(span_k) lt 2e-3 or abs(span_10) lt 2e-3
      echo "ERROR: the static runs of edge $&n lie too close in vctrl"
      let bad = 1
      let span_k = 1
      let span_10 = 1
    end
    let sk = dk_a[e] + (dk_b[e] - dk_a[e]) * (yk[e] - vk_a[e]) / span_k
    let sc = dc_a[e] + (dc_b[e] - dc_a[e]) * (yk[e] - vk_a[e]) / span_k
    let s10 = d10_a[e] + (d10_b[e] - d10_a[e]) * (y10[e] - v10_a[e]) / span_10
    let edge_delay_ps = xk[e] * 1e12
    let edge_vctrl_mv = yk[e] * 1000
    let edge_static_ps = sk * 1e12
    let edge_excess_ps = (xk[e] - sk) * 1e12
    let conv_delay_ps = xc[e] * 1e12
    let conv_excess_ps = (xc[e] - sc) * 1e12
    let tap10_delay_ps = x10[e] * 1e12
    let tap10_excess_ps = (x10[e] - s10) * 1e12
    echo {$pre}edge_{$nn}_delay_ps = $&edge_delay_ps
    echo {$pre}edge_{$nn}_vctrl_mv = $&edge_vctrl_mv
    echo {$pre}edge_{$nn}_static_ps = $&edge_static_ps
    echo {$pre}edge_{$nn}_excess_ps = $&edge_excess_ps
    echo {$pre}conv_edge_{$nn}_delay_ps = $&conv_delay_ps
    echo {$pre}conv_edge_{$nn}_excess_ps = $&conv_excess_ps
    echo {$pre}tap10_edge_{$nn}_delay_ps = $&tap10_delay_ps
    echo {$pre}tap10_edge_{$nn}_excess_ps = $&tap10_excess_ps

    * gain of the first edge after the step against the static change
    if n eq 1
      let change_k = sk - dk_a[e]
      let change_c = sc - dc_a[e]
      let change_10 = s10 - d10_a[e]
      if abs(change_k) lt 0.5e-12 or abs(change_c) lt 0.5e-12 or abs(change_10) lt 0.5e-12
        echo "ERROR: the static change of edge 1 is too small for a ratio"
        let bad = 1
        let change_k = 1
        let change_c = 1
        let change_10 = 1
      end
      let dynamic_gain_ratio = (xk[e] - dk_a[e]) / change_k
      let conv_dynamic_gain_ratio = (xc[e] - dc_a[e]) / change_c
      let tap10_dynamic_gain_ratio = (x10[e] - d10_a[e]) / change_10
      echo {$pre}dynamic_gain_ratio = $&dynamic_gain_ratio
      echo {$pre}conv_dynamic_gain_ratio = $&conv_dynamic_gain_ratio
      echo {$pre}tap10_dynamic_gain_ratio = $&tap10_dynamic_gain_ratio
    end
    let e = e + 1
  end
end
let static_gain_ps_per_mv = (dk_b[2] - dk_a[2]) / (vk_b[2] - vk_a[2]) * 1e9
let conv_static_gain_ps_per_mv = (dc_b[2] - dc_a[2]) / (vk_b[2] - vk_a[2]) * 1e9
echo "static_gain_ps_per_mv = $&static_gain_ps_per_mv"
echo "conv_static_gain_ps_per_mv = $&conv_static_gain_ps_per_mv"

if bad gt 0
  echo "ERROR: line_vctrl_step measures failed"
  quit 1
end
echo "line_vctrl_step deck done"
quit 0
.endc
.end
