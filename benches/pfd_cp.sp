pfd_cp testbench
* ---------------------------------------------------------------
* pfd_cp.sp   Static phase error of gate, PFD and pump
* ---------------------------------------------------------------
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include ../circuits/in_buffer.sp
.include ../circuits/line_input.sp
.include ../circuits/edge_detect.sp
.include ../circuits/replica_bias.sp
.include ../circuits/start_gate.sp
.include ../circuits/pfd.sp
.include ../circuits/charge_pump.sp
.include ../circuits/loop_cap.sp

.param vdd=1.8
.param period=2n
.param edge=100p
.param lag=0
.param vc=1.3

* ---------------------------------------------------------------
* Supplies and clocks
* ---------------------------------------------------------------
Vdd  vdd  0 {vdd}
Vss  vss  0 0
Vref ref_s 0 pulse(0 {vdd} 0.2n {edge} {edge} {period/2-edge} {period})
Vfb  fb_s  0 pulse(0 {vdd} {0.2n+lag} {edge} {edge} {period/2-edge} {period})
Rref ref_s ref_pin 100
Rfb  fb_s  fb_pin  100

* ---------------------------------------------------------------
* Logic levels: running, full current, code 3 (tap 6)
* ---------------------------------------------------------------
Vhigh hi_s 0 {vdd}
Vlow  lo_s 0 0
Rstartb hi_s startb 100
Rsetupb hi_s setupb 100
Rsoft   lo_s soft   100
Rrail   lo_s rail_lo 100
Rcap2   lo_s cap2   100
Rcap1   hi_s cap1   100
Rcap0   hi_s cap0   100

* ---------------------------------------------------------------
* Receivers and their macro loads
* ---------------------------------------------------------------
Xref_buf ref_pin ref vdd vss in_buffer
Xfb_buf  fb_pin  fb  vdd vss in_buffer
Xref_li  ref ref_lp ref_ln vdd vss line_input
Xfb_li   fb  fb_lp  fb_ln  vdd vss line_input
Xref_ed  ref vdd ref_ed vdd vss edge_detect_nandin
Xfb_ed   fb  vdd fb_ed  vdd vss edge_detect_nandin
Cw_ref ref vss 15f
Cw_fb  fb  vss 15f

* ---------------------------------------------------------------
* Blocks under test
* ---------------------------------------------------------------
Xgate ref fb startb rail_lo ref_g fb_g pfd_rst up_hold vdd vss start_gate
Xpfd  ref_g fb_g pfd_rst up_hold up upb dn dnb vdd vss pfd
Xpump up upb dn dnb vbp setupb soft vtop vctrl vdd vss charge_pump
Xcap  vctrl cap2 cap1 cap0 vtop vdd vss loop_cap
Xbias vctrl vbp vtop vdd vss replica_bias
Cw_ref_g   ref_g   vss 5f
Cw_fb_g    fb_g    vss 5f
Cw_pfd_rst pfd_rst vss 5f
Cw_up_hold up_hold vss 5f
Cw_up      up      vss 5f
Cw_upb     upb     vss 5f
Cw_dn      dn      vss 5f
Cw_dnb     dnb     vss 5f
Cw_vctrl   vctrl   vss 30f
Cw_vtop    vtop    vss 30f
Cw_vbp     vbp     vss 30f

* The line's ten cell tails load vbp. They stand in one device that sinks
* to ground, because only their gate area matters with vctrl held.
Xtails tails vbp vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.3 m=10 ad=17.4 as=17.4 pd=120.58 ps=120.58
Rtails tails vss 1

* vctrl held at the tt lock through an ammeter
Vmeas vctrl vctrl_src 0
Vctrl vctrl_src 0 {vc}

* Charge meter: the ammeter's current integrated on 1 pF (1 mV a fC).
* The simulator's own step control then covers the integral, which is
* several times steadier than meas integ over the printed points.
Fq   vss qint Vmeas 1
Cq   qint vss 1p
Rq   qint vss 1g

* The run starts in lock rather than through the start sequence. The
* hold flop and both PFD sides start idle.
.ic v(up_hold)=0 v(xpfd.xup.b)=1.8 v(xpfd.xdn.b)=1.8

* A reltol of 3e-4 moves the nominal offset by 2.8 ps, so 1e-4 is used.
.options method=trap reltol=1e-4
.control
set num_threads=1
set psu = _ps
set fcu = _fc
set uau = _ua

setplot const
let failed = 0

* ---------------------------------------------------------------
* Search settings
* ---------------------------------------------------------------
* The window holds the third reference edge (4.2 ns). It ends 0.1 ns
* before the run does, because the last step of a run integrates less
* exactly.
let tfrom = 3.0e-9
let tto = 5.0e-9
let tstop = 5.1e-9
let qtol = 0.1e-15
let lagmax = 700e-12
let maxtrial = 8

let ntrial = 0
let done = 0
let xv = -30e-12
let xa = 0
let qa = 0
let xp = 0
let xt = 0
let qp = 0
let qv = 0
let skv = 0
let slope = 0

* ---------------------------------------------------------------
* Trials: -30 ps, +30 ps, then secant steps
* ---------------------------------------------------------------
* A secant step takes its slope from the last two trials only when they
* lie more than 5 ps apart, because trials closer than that differ by
* little more than the simulator's noise (up to 0.06 fC). The noise also
* sets the tolerance of 0.1 fC.
while done = 0 and failed = 0 and ntrial < maxtrial
  if ntrial = 1
    let const.xv = 30e-12
  end
  if ntrial = 2
    let const.slope = (qv - qa)/(xv - xa)
    if slope <= 0
      echo "pfd_cp: net charge does not grow with the fb lag"
      let const.failed = 1
      break
    end
  end
  if ntrial > 2 and abs(xv - xp) > 5e-12
    if (qv - qp)/(xv - xp) > 0
      let const.slope = (qv - qp)/(xv - xp)
    end
  end
  if ntrial > 1
    let const.xv = xv - qv/slope
  end
  if abs(xv) > lagmax
    echo "pfd_cp: search left the 700 ps range"
    let const.failed = 1
    break
  end

  alterparam lag = $&xv
  reset
  tran 10p $&tstop 0 50p

  * starts idle, hold released
  let vh = v(vdd)[0]/2
  if v(up_hold)[0] > 0.4*vh or v(up)[0] > 0.4*vh or v(dn)[0] > 0.4*vh
    echo "pfd_cp: the run does not start idle"
    let const.failed = 1
    break
  end

  * measures, preset so a failure is seen
  let q1 = 1e3
  let q2 = 1e3
  let tr = -1
  let tf = -1
  let upmax = -1
  let dnmax = -1
  meas tran q1 find v(qint) at=$&tfrom
  meas tran q2 find v(qint) at=$&tto
  meas tran tr when v(ref)=$&vh rise=3
  meas tran tf when v(fb)=$&vh rise=3
  meas tran upmax max v(up) from=$&tfrom to=$&tto
  meas tran dnmax max v(dn) from=$&tfrom to=$&tto
  if q1 = 1e3 or q2 = 1e3 or tr = -1 or tf = -1 or upmax = -1 or dnmax = -1
    echo "pfd_cp: measure failed"
    let const.failed = 1
    break
  end
  if upmax < vh or dnmax < vh
    echo "pfd_cp: no UP or no DN pulse"
    let const.failed = 1
    break
  end

  let qcyc = (q2 - q1)*1e-12
  if ntrial = 0
    let const.xa = xv
    let const.qa = qcyc
  end
  let const.xp = const.xt
  let const.qp = qv
  let const.xt = xv
  let const.qv = qcyc
  let const.skv = tf - tr
  let const.ntrial = ntrial + 1
  let lag_ps = xv*1e12
  let sk_ps = skv*1e12
  let q_fc = qv*1e15
  echo "trial $&ntrial  lag $&lag_ps ps  skew at the gate $&sk_ps ps  net charge $&q_fc fC a cycle"
  if ntrial > 2 and abs(qv) < qtol
    let const.done = 1
  end
end

* ---------------------------------------------------------------
* Result
* ---------------------------------------------------------------
setplot const
if failed = 0 and done = 0
  echo "pfd_cp: search undecided after $&ntrial trials"
  let failed = 1
end
if failed > 0
  echo "pfd_cp bench failed"
  quit 1
end

* skew at zero charge, the last residual taken off on the slope
let skz = skv - qv/slope
let spe = abs(skz)*1e12
let spo = skz*1e12
let qend = qv*1e15
let gain = slope*1e6
echo static_phase_error$psu = $&spe
echo static_phase_offset$psu = $&spo
echo net_charge_end$fcu = $&qend
echo pump_gain$uau = $&gain
echo search_trials = $&ntrial
.endc
.end
