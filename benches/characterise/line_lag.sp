Colvane characterisation: lag of the line's delay behind vctrl
* ---------------------------------------------------------------
* line_lag.sp   Line delay and vbp after a pump step of vctrl
* ---------------------------------------------------------------
.include "@HEADER@"
.include "@NETLIST@"

.csparam vdd_cs = {vdd}

Vdd vdd 0 {vdd}

* ---------------------------------------------------------------
* Reference pin: 100 ohm, 100 ps edges, 500 MHz
* ---------------------------------------------------------------
* Eight cycles from one generator, the rest from a second in series,
* which the step run starts 100 ps late.
Vref     ref_source ref_late 0 pulse(0 {vdd} 0.45n 100p 100p 900p 2n 8)
Vlate    ref_late 0 pulse(0 {vdd} 16.45n 100p 100p 900p 2n)
Rref     ref_source ref_in 100
Xref     ref_in ref vdd 0 in_buffer
Xrefdum  ref vdd ref_dummy_y vdd 0 edge_detect_nandin
Xrefgate ref 0 0 0 gate_ref_g gate_fb_g gate_rst gate_hold vdd 0 start_gate

* ---------------------------------------------------------------
* Line and its converters
* ---------------------------------------------------------------
Xline   ref tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10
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
* Pump, loop capacitor at code 4, rail detector
* ---------------------------------------------------------------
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

Vcap2  cap2_source 0 {vdd}
Vcap1  cap1_source 0 0
Vcap0  cap0_source 0 0
Rcap2  cap2_source cap2 100
Rcap1  cap1_source cap1 100
Rcap0  cap0_source cap0 100
Xcap   vctrl cap2 cap1 cap0 vtop vdd 0 loop_cap

Xrail    vctrl vtop rail_hi rail_lo vdd 0 rail_detect
Xlo_gate rail_lo_gate rail_lo vdd 0 start_gate_static

* Weak preset of vctrl, trimmed for leakage; its time constant is
* microseconds, so the step does not decay within the run.
Vhold  hold_source 0 1.3
Rhold  hold_source vctrl 10meg

* macro wire estimates
@WIRES ref vctrl vtop vbp up upb dn dnb setupb soft cap2 cap1 cap0 rail_hi rail_lo mux1 mux2 mux3 mux4 mux5 mux6 mux7 mux8 mux9 mux10 lat1 lat2 lat3 lat4 lat5 lat6 lat7 lat8 lat9 lat10@

* Operating points go straight to gmin stepping, with gmin at 0.1 nS, far
* below every current measured.
.options method=trap klu gmin=1e-10 noopiter

.control
set num_threads=1
set noaskquit

* persistent values live in the const plot
let vsup = $&vdd_cs
let half = vsup / 2
let period = 2e-9
let bad = 0
let target = @VCTRL_MV@ / 1000
let hold = target
let step_rise = 4
let late_rise = 7
let gap_rise = 9
let nwin = 5
let tstop = 15e-9
let tref_step = 0
let dest = 0
let dest2 = 0
let dest6 = 0
let gap_d = vector(4) * 0
let pc_a = vector(nwin) * 0
let pc_d = vector(nwin) * 0
let pb_a = vector(nwin) * 0
let pb_d = vector(nwin) * 0
let edge_a = vector(2) * 0
let edge_d = vector(2) * 0
let flight_d = vector(2) * 0
let mean_a = vector(2) * 0
let mean_d = vector(2) * 0

* ---------------------------------------------------------------
* vctrl preset: trim the hold source for the leakage
* ---------------------------------------------------------------
let h = 0
while h lt 3
  alter vhold dc = $&hold
  op
  let vc_op = v(vctrl)
  set op_plot = $curplot
  setplot const
  let hold = hold + target - {$op_plot}.vc_op
  destroy $op_plot
  let h = h + 1
end
if abs(hold - target) gt 0.2
  echo "error: vctrl preset needs more than 200 mV of trim"
  quit 1
end
alter vhold dc = $&hold

* ---------------------------------------------------------------
* Two runs: pump idle, then a net DN pulse of 100 ps at rise 4
* ---------------------------------------------------------------
* DN rises 100 ps before the reference reaches the line and UP with
* it, and both reset 250 ps later, as the PFD does for feedback
* 100 ps early. Tap 4 is timed for the first edge after the step
* (rise 4) and for a late edge (rise 7) that gives the delay after the
* step, once vbp has settled. In the step run rise 9 and every later
* edge also leave the pin 100 ps late, as in the loop's phase step.
let run = 0
while run lt 2
  setplot const
  if run eq 1
    let tstop = 19.5e-9
    alter @vlate[pulse] = [ 0 $&vsup 16.55n 100p 100p 900p 2n ]
    let a1 = tref_step - 125e-12
    let a2 = tref_step - 75e-12
    let b1 = tref_step - 25e-12
    let b2 = tref_step + 25e-12
    let c1 = tref_step + 225e-12
    let c2 = tref_step + 275e-12
    alter @vdn[pwl] = [ 0 0 $&a1 0 $&a2 $&vsup $&c1 $&vsup $&c2 0 ]
    alter @vdnb[pwl] = [ 0 $&vsup $&a1 $&vsup $&a2 0 $&c1 0 $&c2 $&vsup ]
    alter @vup[pwl] = [ 0 0 $&b1 0 $&b2 $&vsup $&c1 $&vsup $&c2 0 ]
    alter @vupb[pwl] = [ 0 $&vsup $&b1 $&vsup $&b2 0 $&c1 0 $&c2 $&vsup ]
  end
  tran 5p $&tstop 0 10p
  set run_plot = $curplot

  * first run: the step edge and the delay that places the windows
  if run eq 0
    let tin = 0
    meas tran tin when v(ref_in)=$&half rise=2
    let tprev = tin
    foreach j 1 2 3 4 5 6
      let dd = v(tp$j) - v(tn$j)
      let tj = 0
      meas tran tj when dd=0 rise=1 td=$&tprev
      if tj le tprev
        echo "error: tap $j edge missing at the preset"
        let const.bad = 1
      end
      let t$j = tj
      let tprev = tj
    end
    let d_now = t4 - tin
    let d2_now = t2 - tin
    let d6_now = t6 - tin
    let t_step = 0
    meas tran t_step when v(ref)=$&half rise=$&step_rise
    setplot const
    let dest = {$run_plot}.d_now
    let dest2 = {$run_plot}.d2_now
    let dest6 = {$run_plot}.d6_now
    let tref_step = {$run_plot}.t_step
    setplot $run_plot
    if tref_step le 0
      echo "error: reference edge of the step not found"
      let const.bad = 1
    end
  end

  * tap 4 delay, and vctrl over the flight, of the two edges
  let dd4 = v(tp4) - v(tn4)
  let edge = vector(2) * 0
  let flight = vector(2) * 0
  let mean = vector(2) * 0
  let e = 0
  while e lt 2
    let r = step_rise + e * (late_rise - step_rise)
    let tin = 0
    let tl = 0
    meas tran tin when v(ref_in)=$&half rise=$&r
    meas tran tl when v(ref)=$&half rise=$&r
    if tin le 0 or tl le tin
      echo "error: reference edge $&r not found"
      let const.bad = 1
    end
    let wt = tin + dest - period / 2
    let ta = 0
    meas tran ta when dd4=0 rise=1 td=$&wt
    if ta le wt or ta gt wt + period
      echo "error: tap 4 edge of rise $&r outside its window"
      let const.bad = 1
      let ta = wt + period / 2
    end
    let vm = 0
    meas tran vm avg v(vctrl) from=$&tl to=$&ta
    if vm le 0
      echo "error: vctrl over the flight of rise $&r not measured"
      let const.bad = 1
    end
    let edge[e] = ta - tin
    let flight[e] = ta - tl
    let mean[e] = vm
    let e = e + 1
  end

  * vctrl and vbp over whole periods around the step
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
      echo "error: bias levels of window $&w not measured"
      let const.bad = 1
    end
    let pc[w] = ac
    let pb[w] = ab
    let w = w + 1
  end

  * taps 2 and 6 on the edges before and after the late start
  if run eq 1
    let dd2 = v(tp2) - v(tn2)
    let dd6 = v(tp6) - v(tn6)
    let gap = vector(4) * 0
    let e = 0
    while e lt 2
      let r = gap_rise - 1 + e
      let tin = 0
      meas tran tin when v(ref_in)=$&half rise=$&r
      let w2 = tin + dest2 - period / 2
      let w6 = tin + dest6 - period / 2
      let t2 = 0
      let t6 = 0
      meas tran t2 when dd2=0 rise=1 td=$&w2
      meas tran t6 when dd6=0 rise=1 td=$&w6
      if tin le 0 or t2 le w2 or t2 gt w2 + period or t6 le w6 or t6 gt w6 + period
        echo "error: taps 2 and 6 of rise $&r not found"
        let const.bad = 1
      end
      let gap[2 * e] = t2 - tin
      let gap[2 * e + 1] = t6 - tin
      let e = e + 1
    end
  end

  setplot const
  if run eq 0
    let edge_a = {$run_plot}.edge
    let mean_a = {$run_plot}.mean
    let pc_a = {$run_plot}.pc
    let pb_a = {$run_plot}.pb
  else
    let edge_d = {$run_plot}.edge
    let flight_d = {$run_plot}.flight
    let mean_d = {$run_plot}.mean
    let pc_d = {$run_plot}.pc
    let pb_d = {$run_plot}.pb
    let gap_d = {$run_plot}.gap
  end
  destroy $run_plot
  let run = run + 1
end

* ---------------------------------------------------------------
* Lag of vbp
* ---------------------------------------------------------------
* Both responses are taken against the idle run and normalised to
* their last two windows. For a first-order lag the area between the
* normalised responses is its time constant, whatever the shape of
* the step, and whole periods cancel the line's ripple.
setplot const
if tref_step + (nwin - 1) * period gt 15e-9
  echo "error: the idle run ends inside the last window"
  quit 1
end
let dcw = pc_d - pc_a
let dbw = pb_d - pb_a
let dc_end = (dcw[nwin - 1] + dcw[nwin - 2]) / 2
let db_end = (dbw[nwin - 1] + dbw[nwin - 2]) / 2
if abs(dc_end) lt 2e-3 or abs(db_end) lt 0.2e-3
  echo "error: the step moved vctrl or vbp too little to time the lag"
  quit 1
end
let lagsum = 0
let w = 0
while w lt nwin
  let lagsum = lagsum + dcw[w] / dc_end - dbw[w] / db_end
  let w = w + 1
end
let tau = lagsum * period
if tau le 0 or tau gt 2 * period
  echo "error: vbp lag out of range"
  let bad = 1
  let tau = period
end

* ---------------------------------------------------------------
* Share of the delay change that follows vctrl at once
* ---------------------------------------------------------------
* The cells' delay is the static table at v_eff = f vctrl + (1 - f) v_lag,
* where v_lag follows vctrl through a first-order lag of line_lag_ps
* and f is line_instant_fraction. An edge launched with the step meets
* its cells evenly over its flight D, so it sees on average the share
* A = 1 - (tau / D)(1 - exp(-D / tau)) of the lagged part, and its
* delay change over the static change is f + (1 - f) A. The static
* change is the late edge's change, scaled to the first edge's own
* vctrl change, each against its edge in the idle run.
let span = mean_d[1] - mean_a[1]
if abs(span) lt 2e-3
  echo "error: the step moved vctrl too little for the static change"
  quit 1
end
let static_change = (edge_d[1] - edge_a[1]) * (mean_d[0] - mean_a[0]) / span
if abs(static_change) lt 0.5e-12
  echo "error: the static change of the first edge is too small"
  quit 1
end
let ratio = (edge_d[0] - edge_a[0]) / static_change
let flight_now = flight_d[0]
let share = 1 - tau / flight_now * (1 - exp(-flight_now / tau))
let fraction = (ratio - share) / (1 - share)

* ---------------------------------------------------------------
* Delay against the gap before an edge
* ---------------------------------------------------------------
* A cell near its swing limit settles further in a longer gap, so its
* next edge starts from a larger swing and comes later. A cell's delay
* grows by g times the growth of the gap at its input, and that growth
* carries on to the next cell, so a gap longer by x at cell 1 reaches
* tap k longer by x (1 + g)^k. Taps 2 and 6 leave out the receiver
* and line_input: (1 + g)^4 = (x + dt6) / (x + dt2), with x = 100 ps.
let shift = 100e-12
let dt2 = gap_d[2] - gap_d[0]
let dt6 = gap_d[3] - gap_d[1]
if shift + dt2 le 0 or shift + dt6 le 0
  echo "error: gap response out of range"
  quit 1
end
let gap_gain = ((shift + dt6) / (shift + dt2)) ^ 0.25 - 1
let tap2_gap_ps = dt2 * 1e12
let tap6_gap_ps = dt6 * 1e12

let line_lag_ps = tau * 1e12
let line_vctrl_step_mv = dc_end * 1000
let line_first_edge_ratio = ratio
echo "line_lag_ps = $&line_lag_ps"
echo "line_instant_fraction = $&fraction"
echo "line_first_edge_ratio = $&line_first_edge_ratio"
echo "line_vctrl_step_mv = $&line_vctrl_step_mv"
echo "line_gap_gain = $&gap_gain"
echo "line_tap2_gap_ps = $&tap2_gap_ps"
echo "line_tap6_gap_ps = $&tap6_gap_ps"

if bad gt 0
  echo "error: line_lag measures failed"
  quit 1
end
echo "line_lag deck done"
quit 0
.endc
.end
