* delay_line testbench: tuning curve, t_min, t_max, vtop, power
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include ../circuits/line_input.sp
.include ../circuits/delay_cell.sp
.include ../circuits/replica_bias.sp
.include ../circuits/tap_convert.sp
.include ../circuits/delay_line.sp
.include ../circuits/rail_detect.sp

.param vdd=1.8

* ---------------------------------------------------------------
* Supplies, clock and control
* ---------------------------------------------------------------
Vdd  vdd 0 {vdd}
Vddt vddt 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 0.5n 100p 100p 900p 2n)
Rclk clk in 100
Vctrl vctrl 0 1.2

* rail_lo threshold from the rail detector itself, on the line's vctrl and vtop
Xrail vctrl vtop rail_hi rail_lo vdd 0 rail_detect
Cwrail_hi rail_hi 0 10f
Cwrail_lo rail_lo 0 10f

* ---------------------------------------------------------------
* Line under test
* ---------------------------------------------------------------
* every tap drives one tap_convert, on its own supply so that power_mw
* is the line alone; their outputs carry wire only
Xline in tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10
+ tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 vctrl vbp vtop vdd 0 delay_line
Xconv1  tp1 tn1 out1 lat1 vbp vddt 0 tap_convert
Cwout1  out1 0 10f
Cwlat1  lat1 0 10f
Xconv2  tp2 tn2 out2 lat2 vbp vddt 0 tap_convert
Cwout2  out2 0 10f
Cwlat2  lat2 0 10f
Xconv3  tp3 tn3 out3 lat3 vbp vddt 0 tap_convert
Cwout3  out3 0 10f
Cwlat3  lat3 0 10f
Xconv4  tp4 tn4 out4 lat4 vbp vddt 0 tap_convert
Cwout4  out4 0 10f
Cwlat4  lat4 0 10f
Xconv5  tp5 tn5 out5 lat5 vbp vddt 0 tap_convert
Cwout5  out5 0 10f
Cwlat5  lat5 0 10f
Xconv6  tp6 tn6 out6 lat6 vbp vddt 0 tap_convert
Cwout6  out6 0 10f
Cwlat6  lat6 0 10f
Xconv7  tp7 tn7 out7 lat7 vbp vddt 0 tap_convert
Cwout7  out7 0 10f
Cwlat7  lat7 0 10f
Xconv8  tp8 tn8 out8 lat8 vbp vddt 0 tap_convert
Cwout8  out8 0 10f
Cwlat8  lat8 0 10f
Xconv9  tp9 tn9 out9 lat9 vbp vddt 0 tap_convert
Cwout9  out9 0 10f
Cwlat9  lat9 0 10f
Xconv10 tp10 tn10 out10 lat10 vbp vddt 0 tap_convert
Cwout10 out10 0 10f
Cwlat10 lat10 0 10f

.options method=trap

.control
set num_threads=1
set failed = 0

* ---------------------------------------------------------------
* Operating point: vtop and V_lo
* ---------------------------------------------------------------
* rail_lo trips as vctrl falls, so the sweep runs downwards
dc Vctrl 1.3 0.6 -0.002
let half = v(vdd)[0]/2
meas dc vlo_trip when v(rail_lo)=$&half rise=1
set vlo_found = "$&vlo_trip"

op
set base = $curplot
let vtopv = v(vtop)
let vsup = v(vdd)
let vlov = $vlo_found
let vtop_mv = vtopv * 1000
let v_lo_mv = vlov * 1000
echo "vtop_mv = $&vtop_mv"
echo "v_lo_mv = $&v_lo_mv"
if vtopv < 1.2
  echo "ERROR: vtop out of range"
  set failed = 1
end

* ---------------------------------------------------------------
* Tuning curve at 500 MHz, 50 mV steps from vtop towards V_lo
* ---------------------------------------------------------------
* The curve ends at the first point where tap 10 swings less than
* three quarters of full, or 10 % less than tap 3, or where a cell
* takes longer than 0.9 ns (an edge swallowed), because a cell slower
* than about a sixth of the period loses amplitude along the line. Results are
* kept in the operating-point plot, as every tran opens its own.
let npts = floor((vtopv - vlov) / 0.05)
let vgrid = vector(npts) * 0
let tgrid = vector(npts) * 0
let ngood = 0
let j = 0
while j < npts
  let vset = vtopv - 0.05 * j
  set vs = "$&vset"
  set jj = "$&j"
  alter vctrl dc = $vs
  tran 5p 14n 0 5p
  let d1 = v(tp1) - v(tn1)
  let d2 = v(tp2) - v(tn2)
  let d3 = v(tp3) - v(tn3)
  let d4 = v(tp4) - v(tn4)
  let d5 = v(tp5) - v(tn5)
  let d6 = v(tp6) - v(tn6)
  let d7 = v(tp7) - v(tn7)
  let d8 = v(tp8) - v(tn8)
  let d9 = v(tp9) - v(tn9)
  let d10 = v(tp10) - v(tn10)
  let tin = 0
  meas tran tin when v(in)=0.9 rise=3
  meas tran swing3 pp d3 from=6n to=14n
  meas tran swing10 pp d10 from=6n to=14n
  set alive = 1
  if swing10 < 1.5 * $vs
    set alive = 0
  end
  if swing10 < 0.9 * swing3
    set alive = 0
  end
  if $alive = 1
    let t1 = 0
    meas tran t1 when d1=0 rise=1 td=$&tin
    if t1 <= tin
      echo "ERROR: tap edge missing at vctrl = $vs V"
      set failed = 1
    end
    let t2 = 0
    meas tran t2 when d2=0 rise=1 td=$&t1
    if t2 <= t1
      echo "ERROR: tap edge missing at vctrl = $vs V"
      set failed = 1
    end
    if t2 - t1 > 0.9n
      set alive = 0
    end
    let t3 = 0
    meas tran t3 when d3=0 rise=1 td=$&t2
    if t3 <= t2
      echo "ERROR: tap edge missing at vctrl = $vs V"
      set failed = 1
    end
    if t3 - t2 > 0.9n
      set alive = 0
    end
    let t4 = 0
    meas tran t4 when d4=0 rise=1 td=$&t3
    if t4 <= t3
      echo "ERROR: tap edge missing at vctrl = $vs V"
      set failed = 1
    end
    if t4 - t3 > 0.9n
      set alive = 0
    end
    let t5 = 0
    meas tran t5 when d5=0 rise=1 td=$&t4
    if t5 <= t4
      echo "ERROR: tap edge missing at vctrl = $vs V"
      set failed = 1
    end
    if t5 - t4 > 0.9n
      set alive = 0
    end
    let t6 = 0
    meas tran t6 when d6=0 rise=1 td=$&t5
    if t6 <= t5
      echo "ERROR: tap edge missing at vctrl = $vs V"
      set failed = 1
    end
    if t6 - t5 > 0.9n
      set alive = 0
    end
    let t7 = 0
    meas tran t7 when d7=0 rise=1 td=$&t6
    if t7 <= t6
      echo "ERROR: tap edge missing at vctrl = $vs V"
      set failed = 1
    end
    if t7 - t6 > 0.9n
      set alive = 0
    end
    let t8 = 0
    meas tran t8 when d8=0 rise=1 td=$&t7
    if t8 <= t7
      echo "ERROR: tap edge missing at vctrl = $vs V"
      set failed = 1
    end
    if t8 - t7 > 0.9n
      set alive = 0
    end
    let t9 = 0
    meas tran t9 when d9=0 rise=1 td=$&t8
    if t9 <= t8
      echo "ERROR: tap edge missing at vctrl = $vs V"
      set failed = 1
    end
    if t9 - t8 > 0.9n
      set alive = 0
    end
    let t10 = 0
    meas tran t10 when d10=0 rise=1 td=$&t9
    if t10 <= t9
      echo "ERROR: tap edge missing at vctrl = $vs V"
      set failed = 1
    end
    if t10 - t9 > 0.9n
      set alive = 0
    end
    if t1 - tin > 0.9n
      echo "ERROR: tap 1 rises more than half a period after in at vctrl = $vs V"
      set failed = 1
    end
  end
  if $alive = 0
    setplot $base
    let j = npts
  else
    let cell = (t10 - t2) / 8 * 1e12
    let vset_mv = $vs * 1000
    echo "vctrl_mv_p$jj = $&vset_mv"
    echo "cell_delay_ps_p$jj = $&cell"
    let k = 1
    foreach tap t1 t2 t3 t4 t5 t6 t7 t8 t9 t10
      let tapd = ($tap - tin) * 1e12
      set kk = "$&k"
      echo tap{$kk}_delay_ps_p$jj = $&tapd
      let k = k + 1
    end
    if $jj = 0
      meas tran idd avg i(vdd) from=4n to=12n
      let power_mw = -idd * v(vdd)[0] * 1000
      echo "power_mw = $&power_mw"
    end
    set cellv = "$&cell"
    setplot $base
    let tgrid[j] = $cellv
    let vgrid[j] = $vs
    let ngood = j + 1
    let j = j + 1
  end
end

* ---------------------------------------------------------------
* Figures from the curve
* ---------------------------------------------------------------
if ngood < 3
  echo "ERROR: the line does not run at 500 MHz near vtop"
  set failed = 1
  quit 1
end
let t_min_ps = tgrid[0]
let t_slow_500_ps = tgrid[ngood - 1]
let v_slow_500_mv = vgrid[ngood - 1] * 1000
echo "t_min_ps = $&t_min_ps"
* A sweep that ends above V_lo with every point alive has not found the
* swing limit, so its last point is only a lower bound of t_slow.
if ngood < npts
  echo "t_slow_500_ps = $&t_slow_500_ps"
  echo "v_slow_500_mv = $&v_slow_500_mv"
else
  echo "t_slow_500_above_ps = $&t_slow_500_ps"
  echo "note: every point down to V_lo carried full swing at 500 MHz, so t_slow_500 lies beyond the sweep"
end
let dtdv_vtop_ps_per_v = (tgrid[1] - tgrid[0]) / (vgrid[1] - vgrid[0])
echo "dtdv_vtop_ps_per_v = $&dtdv_vtop_ps_per_v"

* near lock: the step that spans 200 ps, the cell delay of tap 7 at 500 MHz
let lockj = -1
let j = 0
while j < ngood - 1
  if tgrid[j] <= 200
    if tgrid[j + 1] > 200
      let lockj = j
    end
  end
  let j = j + 1
end
if lockj >= 0
  let dtdv_lock_ps_per_v = (tgrid[lockj + 1] - tgrid[lockj]) / (vgrid[lockj + 1] - vgrid[lockj])
  let vlock_mv = (vgrid[lockj] + vgrid[lockj + 1]) * 500
  echo "dtdv_lock_ps_per_v = $&dtdv_lock_ps_per_v"
  echo "dtdv_lock_vctrl_mv = $&vlock_mv"
else
  echo "note: no step spans 200 ps, dtdv_lock not printed"
end

* ---------------------------------------------------------------
* 250 MHz at vtop and at V_lo + 50 mV
* ---------------------------------------------------------------
* t_max is taken here, since the longest cell delay is needed at
* 250 MHz (tap 10) and cells that slow cannot run at 500 MHz.
let vcase = vector(2)
let vcase[0] = vtopv
let vcase[1] = vlov + 0.05
alter @vclk[pulse] = [ 0 $&vsup 0.5n 100p 100p 1.9n 4n ]
let m = 0
while m < 2
  let vnow = vcase[m]
  set vs = "$&vnow"
  set mm = "$&m"
  alter vctrl dc = $vs
  tran 5p 22n 0 5p
  let d1 = v(tp1) - v(tn1)
  let d2 = v(tp2) - v(tn2)
  let d3 = v(tp3) - v(tn3)
  let d4 = v(tp4) - v(tn4)
  let d5 = v(tp5) - v(tn5)
  let d6 = v(tp6) - v(tn6)
  let d7 = v(tp7) - v(tn7)
  let d8 = v(tp8) - v(tn8)
  let d9 = v(tp9) - v(tn9)
  let d10 = v(tp10) - v(tn10)
  let tin = 0
  meas tran tin when v(in)=0.9 rise=3
  let t1 = 0
  meas tran t1 when d1=0 rise=1 td=$&tin
  if t1 <= tin
    echo "ERROR: tap 1 edge not found at vctrl = $vs V"
    set failed = 1
  end
  let t2 = 0
  meas tran t2 when d2=0 rise=1 td=$&t1
  if t2 <= t1
    echo "ERROR: tap 2 edge not found at vctrl = $vs V"
    set failed = 1
  end
  let t3 = 0
  meas tran t3 when d3=0 rise=1 td=$&t2
  if t3 <= t2
    echo "ERROR: tap 3 edge not found at vctrl = $vs V"
    set failed = 1
  end
  let t4 = 0
  meas tran t4 when d4=0 rise=1 td=$&t3
  if t4 <= t3
    echo "ERROR: tap 4 edge not found at vctrl = $vs V"
    set failed = 1
  end
  let t5 = 0
  meas tran t5 when d5=0 rise=1 td=$&t4
  if t5 <= t4
    echo "ERROR: tap 5 edge not found at vctrl = $vs V"
    set failed = 1
  end
  let t6 = 0
  meas tran t6 when d6=0 rise=1 td=$&t5
  if t6 <= t5
    echo "ERROR: tap 6 edge not found at vctrl = $vs V"
    set failed = 1
  end
  let t7 = 0
  meas tran t7 when d7=0 rise=1 td=$&t6
  if t7 <= t6
    echo "ERROR: tap 7 edge not found at vctrl = $vs V"
    set failed = 1
  end
  let t8 = 0
  meas tran t8 when d8=0 rise=1 td=$&t7
  if t8 <= t7
    echo "ERROR: tap 8 edge not found at vctrl = $vs V"
    set failed = 1
  end
  let t9 = 0
  meas tran t9 when d9=0 rise=1 td=$&t8
  if t9 <= t8
    echo "ERROR: tap 9 edge not found at vctrl = $vs V"
    set failed = 1
  end
  let t10 = 0
  meas tran t10 when d10=0 rise=1 td=$&t9
  if t10 <= t9
    echo "ERROR: tap 10 edge not found at vctrl = $vs V"
    set failed = 1
  end
  meas tran swing10 pp d10 from=10n to=22n
  if swing10 < 1.5 * $vs
    echo "ERROR: tap 10 swing below three quarters at vctrl = $vs V, 250 MHz"
    set failed = 1
  end
  let cell = (t10 - t2) / 8 * 1e12
  if $mm = 0
    echo "t_min_250_ps = $&cell"
  else
    echo "t_max_ps = $&cell"
  end
  setplot $base
  let m = m + 1
end

if $failed = 1
  echo "ERROR: delay_line measures failed"
  quit 1
end
quit 0
.endc
.end
