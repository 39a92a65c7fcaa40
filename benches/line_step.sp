line_step testbench
* ---------------------------------------------------------------
* line_step.sp   Line at its 300 MHz lock, reference stepped to 500 MHz
* ---------------------------------------------------------------
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include ../circuits/line_input.sp
.include ../circuits/delay_cell.sp
.include ../circuits/replica_bias.sp
.include ../circuits/tap_convert.sp
.include ../circuits/delay_line.sp

.param vdd=1.8
.param t300={1/300e6}
.param tstep={0.5n + 3*t300}

* ---------------------------------------------------------------
* Supplies, reference and control
* ---------------------------------------------------------------
* Three 300 MHz cycles, then 500 MHz from the rising edge at tstep.
* The two generators are in series and only one toggles at a time.
Vdd  vdd 0 {vdd}
V300 clk mid pulse(0 {vdd} 0.5n 100p 100p {t300/2 - 100p} {t300} 3)
V500 mid 0   pulse(0 {vdd} {tstep} 100p 100p 900p 2n)
Rclk clk in 100
Vctrl vctrl 0 1.0

* ---------------------------------------------------------------
* Line under test, every tap loaded by its converter
* ---------------------------------------------------------------
Xline in tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10
+ tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 vctrl vbp vtop vdd 0 delay_line
Xconv1  tp1  tn1  out1  lat1 vbp vdd 0 tap_convert
Xconv2  tp2  tn2  out2  lat2 vbp vdd 0 tap_convert
Xconv3  tp3  tn3  out3  lat3 vbp vdd 0 tap_convert
Xconv4  tp4  tn4  out4  lat4 vbp vdd 0 tap_convert
Xconv5  tp5  tn5  out5  lat5 vbp vdd 0 tap_convert
Xconv6  tp6  tn6  out6  lat6 vbp vdd 0 tap_convert
Xconv7  tp7  tn7  out7  lat7 vbp vdd 0 tap_convert
Xconv8  tp8  tn8  out8  lat8 vbp vdd 0 tap_convert
Xconv9  tp9  tn9  out9  lat9 vbp vdd 0 tap_convert
Xconv10 tp10 tn10 out10 lat10 vbp vdd 0 tap_convert
Cwout1  out1  0 10f
Cwout2  out2  0 10f
Cwout3  out3  0 10f
Cwout4  out4  0 10f
Cwout5  out5  0 10f
Cwout6  out6  0 10f
Cwout7  out7  0 10f
Cwout8  out8  0 10f
Cwout9  out9  0 10f
Cwout10 out10 0 10f
Cwlat1  lat1  0 10f
Cwlat2  lat2  0 10f
Cwlat3  lat3  0 10f
Cwlat4  lat4  0 10f
Cwlat5  lat5  0 10f
Cwlat6  lat6  0 10f
Cwlat7  lat7  0 10f
Cwlat8  lat8  0 10f
Cwlat9  lat9  0 10f
Cwlat10 lat10 0 10f

.options method=trap

.control
set num_threads=1
set failed = 0

* ---------------------------------------------------------------
* Operating point
* ---------------------------------------------------------------
op
set base = $curplot
let vtopv = v(vtop)
let vsup = v(vdd)
let vhalf = vsup / 2
set vh = "$&vhalf"
set vsupply = "$&vsup"
let t300p = 1/300e6
let t300w = t300p/2 - 100e-12
let tstart = 0.5e-9 + 3 * t300p
set t300p = "$&t300p"
set t300w = "$&t300w"
set tstart = "$&tstart"
let vtop_mv = vtopv * 1000
echo "vtop_mv = $&vtop_mv"

* ---------------------------------------------------------------
* Lock point of tap 10 at 300 MHz
* ---------------------------------------------------------------
* The fixed path (in_buffer to spine) is not in this deck. Its delay
* at ff is taken as 600 ps, so tap 10 locks at 300 MHz with cells of
* (T - t_f)/10. The search is a secant on cell speed (1/delay), with
* the last 300 MHz rising edge before the step, in at most six runs.
let t_fixed = 600e-12
let target = (1/300e6 - t_fixed) / 10
let target_ps = target * 1e12
echo "cell_target_300_ps = $&target_ps"
let va = vtopv - 0.45
let vb = vtopv - 0.55
let ca = 0
let cb = 0
let vnow = va
let vlock = 0
let j = 0
while j < 6
  if j = 1
    let vnow = vb
  end
  if j >= 2
    let vnow = vb + (1/target - 1/cb) * (vb - va) / (1/cb - 1/ca)
    if vnow > vtopv
      let vnow = vtopv
    end
    if vnow < vtopv - 0.65
      let vnow = vtopv - 0.65
    end
  end
  set vs = "$&vnow"
  alter vctrl dc = $vs
  tran 5p 12n 0 5p
  set tplot = $curplot
  let tin = 0
  meas tran tin when v(in)=$vh rise=3
  let tprev = tin
  foreach k 1 2 3 4 5 6 7 8 9 10
    let dd = v(tp$k) - v(tn$k)
    let tk = 0
    meas tran tk when dd=0 rise=1 td=$&tprev
    if tk <= tprev
      echo "ERROR: tap $k edge missing at 300 MHz, vctrl = $vs V"
      set failed = 1
    end
    let t$k = tk
    let tprev = tk
  end
  let cell = (t10 - t2) / 8
  set cellv = "$&cell"
  setplot $base
  destroy $tplot
  let cnow = $cellv
  if j = 0
    let ca = cnow
  end
  if j = 1
    let cb = cnow
  end
  if j >= 2
    let va = vb
    let ca = cb
    let vb = vnow
    let cb = cnow
  end
  if abs(cnow - target) < 1e-12
    let vlock = vnow
    let j = 6
  end
  let j = j + 1
end
if vlock = 0
  echo "ERROR: no 300 MHz lock point within six runs"
  quit 1
end
set vl = "$&vlock"

* ---------------------------------------------------------------
* t_slow at 500 MHz, steady clock
* ---------------------------------------------------------------
* Same test as the delay_line tuning curve (tap 10 swing at least
* 1.5 vctrl and 0.9 of tap 3, no cell slower than 0.9 ns), found by
* bisection in vctrl from the lock point instead of 50 mV steps, in
* at most six runs and until live and dead points lie within 13 mV.
* t_slow is the cell delay at the slowest live point.
alter @v300[pulse] = [ 0 0 0.5n 100p 100p 1n 2n 1 ]
alter @v500[pulse] = [ 0 $vsupply 0.5n 100p 100p 900p 2n ]
let lo = 0
let hi = 0
let tslow = 0
let vprobe = vlock
let m = 0
while m < 6
  set vs = "$&vprobe"
  alter vctrl dc = $vs
  tran 5p 14n 0 5p
  set tplot = $curplot
  let d3 = v(tp3) - v(tn3)
  let d10 = v(tp10) - v(tn10)
  let swing3 = 0
  let swing10 = 0
  meas tran swing3 pp d3 from=6n to=14n
  meas tran swing10 pp d10 from=6n to=14n
  let alive = 1
  if swing10 < 1.5 * $vs
    let alive = 0
  end
  if swing10 < 0.9 * swing3
    let alive = 0
  end
  let cell = 0
  if alive = 1
    let tin = 0
    meas tran tin when v(in)=$vh rise=3
    let tprev = tin
    foreach k 1 2 3 4 5 6 7 8 9 10
      let dd = v(tp$k) - v(tn$k)
      let tk = 0
      meas tran tk when dd=0 rise=1 td=$&tprev
      if tk <= tprev
        echo "ERROR: tap $k edge missing at 500 MHz, vctrl = $vs V"
        set failed = 1
      end
      if $k > 1
        if tk - tprev > 0.9n
          let alive = 0
        end
      end
      let t$k = tk
      let tprev = tk
    end
    let cell = (t10 - t2) / 8
  end
  set al = "$&alive"
  set cellv = "$&cell"
  setplot $base
  destroy $tplot
  if $al = 1
    let hi = vprobe
    let tslow = $cellv
  else
    let lo = vprobe
  end
  if hi > 0
    if lo > 0
      if hi - lo < 0.013
        let m = 6
      end
      let vprobe = (hi + lo) / 2
    else
      let vprobe = hi - 0.1
    end
  else
    let vprobe = lo + 0.1
    if vprobe > vtopv
      let vprobe = vtopv
    end
  end
  let m = m + 1
end
if hi = 0
  echo "ERROR: no live 500 MHz point found"
  quit 1
end
if lo = 0
  echo "ERROR: no dead 500 MHz point found"
  quit 1
end
let t_slow_500_ff_ps = tslow * 1e12
let v_slow_500_mv = hi * 1000
let v_dead_500_mv = lo * 1000
echo "t_slow_500_ff_ps = $&t_slow_500_ff_ps"
echo "v_slow_500_mv = $&v_slow_500_mv"
echo "v_dead_500_mv = $&v_dead_500_mv"
set vbeyond = "$&lo"

* ---------------------------------------------------------------
* Frequency steps
* ---------------------------------------------------------------
* The line is stepped at the lock point and again at the first dead
* vctrl of the search above, just beyond t_slow (figures with the
* suffix _beyond). A tap carries a full-swing edge in a cycle when its
* differential output crosses zero both ways and swings at least three
* quarters of 2 vctrl within one period. An edge is lost at a tap when
* its converter output (the mux and fb path) no longer crosses vdd/2
* both ways. The windows follow the edge, centred where the tap and its
* converter crossed before the step. Cycle 0 is the last 300 MHz cycle,
* cycle n the n-th 500 MHz cycle.
alter @v300[pulse] = [ 0 $vsupply 0.5n 100p 100p $t300w $t300p 3 ]
alter @v500[pulse] = [ 0 $vsupply $tstart 100p 100p 900p 2n ]
let ncycles = 10
set nc = "$&ncycles"
let tend = 0.5e-9 + 3/300e6 + 2e-9 * ncycles + 4.5e-9
set te = "$&tend"
foreach case 0 1
  if $case = 0
    set vc = $vl
    set sfx = ""
    set label = lock
  else
    set vc = $vbeyond
    set sfx = "_beyond"
    set label = beyond
  end
  alter vctrl dc = $vc
  tran 5p $te 0 5p
  set tplot = $curplot
  let ncycles = $nc
  let tend = $te
  let vlk = $vc
  let vc_mv = vlk * 1000
  let full_mv = 2 * vlk * 1000
  echo "vctrl{$sfx}_mv = $&vc_mv"
  echo "full_swing{$sfx}_mv = $&full_mv"

  let r0 = 0
  meas tran r0 when v(in)=$vh rise=3
  let dtap = vector(10) * 0
  let dconv = vector(10) * 0
  let tprev = r0
  foreach k 1 2 3 4 5 6 7 8 9 10
    let dd = v(tp$k) - v(tn$k)
    let tk = 0
    meas tran tk when dd=0 rise=1 td=$&tprev
    if tk <= tprev
      echo "ERROR: tap $k edge missing before the step"
      set failed = 1
    end
    let tck = 0
    meas tran tck when v(out$k)=$vh rise=1 td=$&tk
    if tck <= tk
      echo "ERROR: converter $k edge missing before the step"
      set failed = 1
    end
    let kk = $k - 1
    let dtap[kk] = tk - r0
    let dconv[kk] = tck - tk
    let t$k = tk
    let tprev = tk
  end
  let cell_delay_300_ps = (t10 - t2) / 8 * 1e12
  echo "cell_delay_300{$sfx}_ps = $&cell_delay_300_ps"
  let tap10_delay_300_ps = dtap[9] * 1e12
  echo "tap10_delay_300{$sfx}_ps = $&tap10_delay_300_ps"
  if r0 + 1/300e6 + 2e-9 * (ncycles - 1) + dtap[9] + dconv[9] + 1e-9 > tend
    echo "ERROR: the run ends before the last window"
    set failed = 1
  end

  let dead = vector(ncycles + 1) * 0 + 11
  let lost = vector(ncycles + 1) * 0 + 11
  let sw10 = vector(ncycles + 1) * 0
  let rprev = 0
  let n = 0
  while n <= ncycles
    let rn = 0
    let nrise = 3 + n
    set rr = "$&nrise"
    meas tran rn when v(in)=$vh rise=$rr
    if rn <= rprev
      echo "ERROR: reference edge $rr missing"
      set failed = 1
    end
    let rprev = rn
    let hw = 1e-9
    if n = 0
      let hw = 1/600e6
    end
    set row = ""
    let k = 0
    while k < 10
      let kp = k + 1
      set kt = "$&kp"
      let dd = v(tp$kt) - v(tn$kt)
      let wa = rn + dtap[k] - hw
      let wb = rn + dtap[k] + hw
      let sw = 0
      let dmax = 0
      let dmin = 0
      meas tran sw pp dd from=$&wa to=$&wb
      meas tran dmax max dd from=$&wa to=$&wb
      meas tran dmin min dd from=$&wa to=$&wb
      let sw_mv = sw * 1000
      set row = ( $row $&sw_mv )
      if k = 9
        let sw10[n] = sw_mv
      end
      let oa = wa + dconv[k]
      let ob = wb + dconv[k]
      let omax = 0
      let omin = 0
      meas tran omax max v(out$kt) from=$&oa to=$&ob
      meas tran omin min v(out$kt) from=$&oa to=$&ob
      if lost[n] = 11
        if omax < $vh
          let lost[n] = kp
        end
        if omin > $vh
          let lost[n] = kp
        end
      end
      if dead[n] = 11
        if sw < 1.5 * vlk
          let dead[n] = kp
        end
        if dmax <= 0
          let dead[n] = kp
        end
        if dmin >= 0
          let dead[n] = kp
        end
      end
      let k = k + 1
    end
    set cn = "$&n"
    echo $label cycle $cn swing mV taps 1 to 10: $row
    let dn = dead[n]
    let s10 = sw10[n]
    let ln = lost[n]
    echo "first_dead_tap{$sfx}_c$cn = $&dn"
    echo "first_lost_tap{$sfx}_c$cn = $&ln"
    echo "tap10_swing{$sfx}_c{$cn}_mv = $&s10"
    let n = n + 1
  end

  * first cycle from which every later cycle has a dead tap
  let dead_cell = dead[ncycles]
  let cycles_to_death = ncycles + 1
  let n = ncycles
  while n >= 1
    if dead[n] < 11
      let cycles_to_death = n
      let n = n - 1
    else
      let n = 0
    end
  end
  let lost_cell = lost[ncycles]
  let cycles_to_loss = ncycles + 1
  let n = ncycles
  while n >= 1
    if lost[n] < 11
      let cycles_to_loss = n
      let n = n - 1
    else
      let n = 0
    end
  end
  let swing10_before_mv = sw10[0]
  let swing10_after_mv = sw10[ncycles]
  echo "dead_cell_after_step{$sfx} = $&dead_cell"
  echo "cycles_to_death{$sfx} = $&cycles_to_death"
  echo "lost_cell_after_step{$sfx} = $&lost_cell"
  echo "cycles_to_loss{$sfx} = $&cycles_to_loss"
  echo "tap10_swing_before{$sfx}_mv = $&swing10_before_mv"
  echo "tap10_swing_after{$sfx}_mv = $&swing10_after_mv"
  if dead[0] < 11
    echo "ERROR: the line does not carry full swing at 300 MHz at vctrl = $vc V"
    set failed = 1
  end
  if lost[0] < 11
    echo "ERROR: a converter does not toggle at 300 MHz at vctrl = $vc V"
    set failed = 1
  end
  setplot $base
  destroy $tplot
end

if $failed = 1
  echo "ERROR: line_step measures failed"
  quit 1
end
quit 0
.endc
.end
