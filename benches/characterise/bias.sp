Colvane characterisation: vtop, rail thresholds, capacitance on vctrl
* ---------------------------------------------------------------
* bias.sp   Control-voltage network of the macro, vctrl held
* ---------------------------------------------------------------
.include "@HEADER@"
.include "@NETLIST@"

.csparam vdd_cs = {vdd}

Vdd vdd 0 {vdd}

* ---------------------------------------------------------------
* vctrl, held by the bench in place of the pump
* ---------------------------------------------------------------
* Vsense carries the current into the node, so it reads the node's
* admittance in ac. Vramp adds the slow ramps that find the rail
* thresholds.
Vctrl  vctrl_dc 0 dc 1.2 ac 1
Vramp  vctrl_src vctrl_dc pwl(0 0 1 0)
Vsense vctrl_src vctrl 0

* ---------------------------------------------------------------
* Line held still, as the load on vctrl, vbp and vtop
* ---------------------------------------------------------------
Vref    ref_source 0 0
Rref    ref_source ref_in 100
Xref    ref_in ref vdd 0 in_buffer
Xline   ref tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10
+ vctrl vbp vtop vdd 0 delay_line
Xrefdum ref vdd ref_dummy_y vdd 0 edge_detect_nandin

* ---------------------------------------------------------------
* Pump with its switches off, loop capacitor, rail detector
* ---------------------------------------------------------------
Vup    up_source  0 0
Vupb   upb_source 0 {vdd}
Vdn    dn_source  0 0
Vdnb   dnb_source 0 {vdd}
Rup    up_source  up  100
Rupb   upb_source upb 100
Rdn    dn_source  dn  100
Rdnb   dnb_source dnb 100
Vsetupb setupb_source 0 {vdd}
Rsetupb setupb_source setupb 100
Vsoft  soft_source 0 0
Rsoft  soft_source soft 100
Xpump  up upb dn dnb vbp setupb soft vtop vctrl vdd 0 charge_pump

Vcap2  cap2_source 0 0
Vcap1  cap1_source 0 0
Vcap0  cap0_source 0 0
Rcap2  cap2_source cap2 100
Rcap1  cap1_source cap1 100
Rcap0  cap0_source cap0 100
Xcap   vctrl cap2 cap1 cap0 vtop vdd 0 loop_cap
Xrail  vctrl vtop rail_hi rail_lo vdd 0 rail_detect
Cpin_rail_hi rail_hi 0 5f
Cpin_rail_lo rail_lo 0 5f
Xlo_gate rail_lo_gate rail_lo vdd 0 start_gate_static

* macro wire estimates
@WIRES ref vctrl vtop vbp up upb dn dnb setupb soft cap2 cap1 cap0 rail_hi rail_lo@

* Operating points go straight to gmin stepping, with gmin at 0.1 nS, far
* below every current measured: the default search took several seconds
* an operating point at ff_n40C_1v89 on the bias and edge decks.
.options method=trap klu gmin=1e-10 noopiter

.control
set num_threads=1
set noaskquit

* persistent values live in the const plot
let vsup = $&vdd_cs
let half = vsup / 2
let bad = 0
let vtop_v = 0
let lo_trip = -1
let lo_centre = -1
let hi_centre = -1
let w_lo = 0
let w_hi = 0
let lo_release = -1
let hi_trip = -1
let hi_release = -1
let levels = vector(3) * 0
let code = 0
let k = 0
let c_mid = 0
let n_levels = 1
let c_min = 1
let c_max = 0

* ---------------------------------------------------------------
* vtop with vctrl at vtop, as SETUP leaves it
* ---------------------------------------------------------------
op
let vtop_first = v(vtop)
alter vctrl dc = $&vtop_first
op
let const.vtop_v = v(vtop)
setplot const
let vtop_mv = vtop_v * 1000
echo "vtop_mv = $&vtop_mv"

* ---------------------------------------------------------------
* Rail thresholds: slow ramps through each threshold
* ---------------------------------------------------------------
* A first transient ramps vctrl at 0.1 V/us from vtop down to 0.7 V and
* back, then up to VDD - 20 mV and back, which places each threshold
* within about 10 mV. The second starts at vtop, moves at 0.2 V/us
* between windows and at @RAIL_RATE_MV_US@ mV/us across a window around
* each threshold: down and up through rail_lo, then up and down through
* rail_hi. A dc sweep cannot hold the hysteresis here, since each point
* starts afresh, and operating points below the rail_lo trip converge
* slowly at ff_n40C_1v89.
let coarse = 0.1e6
let c1 = 0.7 - vtop_v
let c2 = vsup - 0.02 - vtop_v
let s0 = 0.2e-6
let s1 = s0 - c1 / coarse
let s2 = s1 - c1 / coarse
let s3 = s2 + c2 / coarse
let s4 = s3 + c2 / coarse
alter vctrl dc = $&vtop_v
alter @vramp[pwl] = [ 0 0 $&s0 0 $&s1 $&c1 $&s2 0 $&s3 $&c2 $&s4 0 ]
tran 1n $&s4 0 50n
let x1 = -1
let x2 = -1
let x3 = -1
let x4 = -1
let y1 = -1
let y2 = -1
let y3 = -1
let y4 = -1
meas tran x1 when v(rail_lo)=$&half rise=1
meas tran x2 when v(rail_lo)=$&half fall=1
meas tran x3 when v(rail_hi)=$&half rise=1
meas tran x4 when v(rail_hi)=$&half fall=1
meas tran y1 find v(vctrl) at=$&x1
meas tran y2 find v(vctrl) at=$&x2
meas tran y3 find v(vctrl) at=$&x3
meas tran y4 find v(vctrl) at=$&x4
set run_plot = $curplot
setplot const
let y1 = {$run_plot}.y1
let y2 = {$run_plot}.y2
let y3 = {$run_plot}.y3
let y4 = {$run_plot}.y4
destroy $run_plot
if y1 lt 0 or y2 lt 0 or y3 lt 0 or y4 lt 0
  echo "error: a rail output does not switch between 0.7 V and VDD"
  quit 1
end
let lo_centre = (y1 + y2) / 2
let hi_centre = (y3 + y4) / 2
let w_lo = abs(y2 - y1) / 2 + 0.015
let w_hi = abs(y3 - y4) / 2 + 0.015

let fast = 0.2e6
let slow = @RAIL_RATE_MV_US@e3
let v0 = 0
let v1 = lo_centre + w_lo - vtop_v
let v2 = lo_centre - w_lo - vtop_v
let v3 = lo_centre - w_lo - 0.02 - vtop_v
let v4 = lo_centre + w_lo - vtop_v
let v5 = hi_centre - w_hi - vtop_v
let v6 = hi_centre + w_hi - vtop_v
let v7 = min(hi_centre + w_hi + 0.02, vsup - 0.01) - vtop_v
let v8 = hi_centre - w_hi - vtop_v
let t0 = 0.2e-6
let t1 = t0 + abs(v1 - v0) / fast
let t2 = t1 + abs(v2 - v1) / slow
let t3 = t2 + abs(v3 - v2) / fast
let t4 = t3 + 0.2e-6
let t5 = t4 + abs(v2 - v3) / fast
let t6 = t5 + abs(v4 - v2) / slow
let t7 = t6 + abs(v5 - v4) / fast
let t8 = t7 + abs(v6 - v5) / slow
let t9 = t8 + abs(v7 - v6) / fast
let t10 = t9 + 0.2e-6
let t11 = t10 + abs(v6 - v7) / fast
let t12 = t11 + abs(v8 - v6) / slow
alter vctrl dc = $&vtop_v
alter @vramp[pwl] = [ 0 0 $&t0 0 $&t1 $&v1 $&t2 $&v2 $&t3 $&v3 $&t4 $&v3 $&t5 $&v2 $&t6 $&v4 $&t7 $&v5 $&t8 $&v6 $&t9 $&v7 $&t10 $&v7 $&t11 $&v6 $&t12 $&v8 ]
tran 1n $&t12 0 50n
let trip = -1
let release = -1
let t_x = -1
let start_lo = vsup
let start_hi = vsup
meas tran start_lo find v(rail_lo) at=0.1u
meas tran start_hi find v(rail_hi) at=0.1u
if start_lo gt half or start_hi gt half
  echo "error: a rail output is high with vctrl at vtop"
  let const.bad = 1
end
meas tran t_x when v(rail_lo)=$&half rise=1
meas tran trip find v(vctrl) at=$&t_x
if t_x lt t1 or t_x gt t2
  echo "error: rail_lo trip outside its slow window"
  let const.bad = 1
end
let const.lo_trip = trip
let t_x = -1
meas tran t_x when v(rail_lo)=$&half fall=1
meas tran release find v(vctrl) at=$&t_x
if t_x lt t5 or t_x gt t6
  echo "error: rail_lo release outside its slow window"
  let const.bad = 1
end
let const.lo_release = release
let t_x = -1
meas tran t_x when v(rail_hi)=$&half rise=1
meas tran trip find v(vctrl) at=$&t_x
if t_x lt t7 or t_x gt t8
  echo "error: rail_hi trip outside its slow window"
  let const.bad = 1
end
let const.hi_trip = trip
let t_x = -1
meas tran t_x when v(rail_hi)=$&half fall=1
meas tran release find v(vctrl) at=$&t_x
if t_x lt t11 or t_x gt t12
  echo "error: rail_hi release outside its slow window"
  let const.bad = 1
end
let const.hi_release = release
set run_plot = $curplot
setplot const
destroy $run_plot
alter @vramp[pwl] = [ 0 0 1 0 ]

let rail_lo_trip_mv = lo_trip * 1000
let rail_lo_release_mv = lo_release * 1000
let rail_hi_trip_mv = hi_trip * 1000
let rail_hi_release_mv = hi_release * 1000
echo "rail_lo_trip_mv = $&rail_lo_trip_mv"
echo "rail_lo_release_mv = $&rail_lo_release_mv"
echo "rail_hi_trip_mv = $&rail_hi_trip_mv"
echo "rail_hi_release_mv = $&rail_hi_release_mv"

* ---------------------------------------------------------------
* rail_lo response: vctrl falls through the trip at 10 mV/ns
* ---------------------------------------------------------------
let r0 = lo_trip + 0.06 - vtop_v
let r1 = lo_trip - 0.06 - vtop_v
let u0 = 0.2e-6
let u1 = u0 + 12e-9
let u2 = u1 + 40e-9
alter vctrl dc = $&vtop_v
alter @vramp[pwl] = [ 0 0 0.1e-6 $&r0 $&u0 $&r0 $&u1 $&r1 $&u2 $&r1 ]
tran 0.1n $&u2 0 0.1n
let t_cross = -1
let t_lo = -1
meas tran t_cross when v(vctrl)=$&lo_trip fall=1 td=$&u0
meas tran t_lo when v(rail_lo)=$&half rise=1 td=$&u0
set run_plot = $curplot
setplot const
let lo_cross = {$run_plot}.t_cross
let lo_rise = {$run_plot}.t_lo
destroy $run_plot
let lo_delay = lo_rise - lo_cross
if lo_cross lt 0 or lo_rise lt 0 or lo_delay le 0
  echo "error: rail_lo response not measured"
  quit 1
end
alter @vramp[pwl] = [ 0 0 1 0 ]
let rail_lo_delay_ps = lo_delay * 1e12
echo "rail_lo_delay_ps = $&rail_lo_delay_ps"

* ---------------------------------------------------------------
* Capacitance on vctrl for each code, at 100 MHz
* ---------------------------------------------------------------
* Every code is taken midway between 50 mV above the rail_lo trip and
* vtop; codes 0 and 7 are also taken at both ends for the spread.
let f_ac = 100e6
let levels[0] = (lo_trip + 0.05 + vtop_v) / 2
let levels[1] = lo_trip + 0.05
let levels[2] = vtop_v
let code = 0
while code lt 8
  let bit2 = floor(code / 4)
  let bit1 = floor((code - 4 * bit2) / 2)
  let bit0 = code - 4 * bit2 - 2 * bit1
  let v2 = bit2 * vsup
  let v1 = bit1 * vsup
  let v0 = bit0 * vsup
  alter vcap2 dc = $&v2
  alter vcap1 dc = $&v1
  alter vcap0 dc = $&v0
  let c_min = 1
  let c_max = 0
  let k = 0
  let n_levels = 1
  if code eq 0 or code eq 7
    let n_levels = 3
  end
  while k lt n_levels
    let vnow = levels[k]
    alter vctrl dc = $&vnow
    ac lin 1 $&f_ac $&f_ac
    let c_now = imag(i(vsense)) / (2 * pi * f_ac)
    set run_plot = $curplot
    setplot const
    if k eq 0
      let c_mid = {$run_plot}.c_now
    end
    let c_min = min(c_min, {$run_plot}.c_now)
    let c_max = max(c_max, {$run_plot}.c_now)
    destroy $run_plot
    let k = k + 1
  end
  let c_ff = c_mid * 1e15
  if c_mid lt 10e-15
    echo "error: capacitance of code $&code not measured"
    let bad = 1
  end
  echo "c_code_ff_$&code = $&c_ff"
  if n_levels gt 1
    let c_spread_ff = (c_max - c_min) * 1e15
    echo "c_code_spread_ff_$&code = $&c_spread_ff"
  end
  let code = code + 1
end

if bad gt 0
  echo "error: bias measures failed"
  quit 1
end
echo "bias deck done"
quit 0
.endc
.end
