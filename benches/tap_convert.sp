tap_convert testbench
* ---------------------------------------------------------------
* tap_convert.sp   Converter delay, duty cycle, power, input load
* ---------------------------------------------------------------
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include ../circuits/in_buffer.sp
.include ../circuits/line_input.sp
.include ../circuits/delay_cell.sp
.include ../circuits/replica_bias.sp
.include ../circuits/delay_line.sp
.include ../circuits/tap_convert.sp
.include ../circuits/tap_mux.sp
.include ../circuits/out_buffer.sp
.include ../circuits/edge_detect.sp

.param vdd=1.8
.param vctrl=1.15
.param period=2n

* ---------------------------------------------------------------
* Supplies and controls
* ---------------------------------------------------------------
Vdd   vdd   0 {vdd}
Vconv vconv 0 {vdd}
Vss   vss   0 0
Vctrl vctrl 0 {vctrl}

* ---------------------------------------------------------------
* Reference through the receiver into the line
* ---------------------------------------------------------------
Vclk clk 0 pulse(0 {vdd} 0.5n 100p 100p {period/2-100p} {period})
Rclk clk ref_in 100
Xref ref_in ref vdd vss in_buffer
Cw_ref ref vss 15f

Xline ref tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10
+ vctrl vbp vtop vdd vss delay_line

* ---------------------------------------------------------------
* Ten converters on one supply
* ---------------------------------------------------------------
* Tap 7 is measured. Its input current is sensed for the input load.
* The tails take the line's own vbp, as in the macro.
Vsense tp7 tp7_in 0
Xconv1  tp1    tn1  mux1  lat1 vbp vconv vss tap_convert
Xconv2  tp2    tn2  mux2  lat2 vbp vconv vss tap_convert
Xconv3  tp3    tn3  mux3  lat3 vbp vconv vss tap_convert
Xconv4  tp4    tn4  mux4  lat4 vbp vconv vss tap_convert
Xconv5  tp5    tn5  mux5  lat5 vbp vconv vss tap_convert
Xconv6  tp6    tn6  mux6  lat6 vbp vconv vss tap_convert
Xconv7  tp7_in tn7  mux7  lat7 vbp vconv vss tap_convert
Xconv8  tp8    tn8  mux8  lat8 vbp vconv vss tap_convert
Xconv9  tp9    tn9  mux9  lat9 vbp vconv vss tap_convert
Xconv10 tp10   tn10 mux10 lat10 vbp vconv vss tap_convert

* ---------------------------------------------------------------
* Mux with tap 7 selected, spine driver and spine
* ---------------------------------------------------------------
Xmux mux3 mux4 mux5 mux6 mux7 mux8 mux9 mux10 vss vss vss vss vdd vss vss vss
+ mux_out vdd vss tap_mux
Xout mux_out spine_out vdd vss out_buffer
Cspine1 spine_out vss 100f
Rspine  spine_out spine_fb 100
Cspine2 spine_fb  vss 100f
Xfb spine_fb fb vdd vss in_buffer

* ---------------------------------------------------------------
* Edge detector as the latch load, disarmed, clocked by ref and fb
* ---------------------------------------------------------------
Xedge lat1 lat2 lat3 lat4 lat5 lat6 lat7 lat8 lat9 lat10 ref fb vss
+ vss vss vss vss vdd vss vss vss
+ d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d_verify d_audit vdd vss edge_detect

* ---------------------------------------------------------------
* Wire estimates
* ---------------------------------------------------------------
Cw_mux1  mux1  vss 15f
Cw_mux2  mux2  vss 15f
Cw_mux3  mux3  vss 15f
Cw_mux4  mux4  vss 15f
Cw_mux5  mux5  vss 15f
Cw_mux6  mux6  vss 15f
Cw_mux7  mux7  vss 15f
Cw_mux8  mux8  vss 15f
Cw_mux9  mux9  vss 15f
Cw_mux10 mux10 vss 15f
Cw_lat1  lat1  vss 10f
Cw_lat2  lat2  vss 10f
Cw_lat3  lat3  vss 10f
Cw_lat4  lat4  vss 10f
Cw_lat5  lat5  vss 10f
Cw_lat6  lat6  vss 10f
Cw_lat7  lat7  vss 10f
Cw_lat8  lat8  vss 10f
Cw_lat9  lat9  vss 10f
Cw_lat10 lat10 vss 10f
Cw_mux_out mux_out vss 10f
Cw_fb      fb      vss 15f

* The operating point of the edge detector's guard resistors does not
* converge in this deck at some control voltages. A 1 Tohm shunt on
* every node gives it a clean start without moving any figure.
.options method=trap rshunt=1e12
.control
set num_threads=1
let failures = 0
let delay_max = 0
let duty_err_max = 0
let power_max = 0

* ---------------------------------------------------------------
* Operating points: V_lo at 250 MHz, then 500 MHz up to above vtop
* ---------------------------------------------------------------
* The line carries 500 MHz edges only above about 1.05 V at tt and
* 1.17 V at ss, so the bottom of the range is taken at 250 MHz, just
* above V_lo at ss.
foreach point 1 2 3 4
  if $point eq 1
    set vc = 1.0
    set per = 4e-9
  end
  if $point eq 2
    set vc = 1.25
    set per = 2e-9
  end
  if $point eq 3
    set vc = 1.45
    set per = 2e-9
  end
  if $point eq 4
    set vc = 1.6
    set per = 2e-9
  end
  alterparam vctrl=$vc
  alterparam period=$per
  reset
  let tstop = 4*$per + 2e-9
  let tpower = 2*$per + 1e-9
  let tpower_end = tpower + $per
  tran 1p $&tstop 0 2p
  let half = v(vdd)[0]/2
  let vdiff = v(tp7)-v(tn7)

  * measures, each preset so a failure is seen
  let tr = -1
  let tf = -1
  let lr = -1
  let lf = -1
  let thi = -1
  let tin = -1
  let tper = -1
  let iconv = 1
  meas tran tr   trig vdiff val=0 rise=3 targ v(mux7) val=$&half rise=3
  meas tran tf   trig vdiff val=0 fall=3 targ v(mux7) val=$&half fall=3
  meas tran lr   trig vdiff val=0 rise=3 targ v(lat7) val=$&half rise=3
  meas tran lf   trig vdiff val=0 fall=3 targ v(lat7) val=$&half fall=3
  meas tran thi  trig v(mux7) val=$&half rise=3 targ v(mux7) val=$&half fall=3
  meas tran tin  trig vdiff val=0 rise=3 targ vdiff val=0 fall=3
  meas tran tper trig vdiff val=0 rise=2 targ vdiff val=0 rise=3
  meas tran iconv avg i(Vconv) from=$&tpower to=$&tpower_end
  let tcross = -1
  let vswing = -1
  let vmid = $vc/2
  meas tran tcross when v(tp7)=$&vmid rise=3
  meas tran vswing pp v(tp7) from=$&tpower to=$&tpower_end
  let tq0 = tcross - $per/4
  let tq1 = tcross + $per/4
  let qin = 0
  meas tran qin integ i(Vsense) from=$&tq0 to=$&tq1
  if tr = -1 or tf = -1 or lr = -1 or lf = -1 or thi = -1 or tin = -1 or tper = -1 or iconv = 1 or tcross = -1 or vswing = -1
    echo "measure failed at vctrl = $vc"
    let failures = failures + 1
  end

  * figures at this operating point
  let out_rise_ps = tr*1e12
  let out_fall_ps = tf*1e12
  let lat_rise_ps = lr*1e12
  let lat_fall_ps = lf*1e12
  let duty_in_pct = tin/tper*100
  let duty_out_pct = thi/tper*100
  let power_ten_mw = -iconv*v(vdd)[0]*1e3
  let cin_ff = qin/vswing*1e15
  echo "vctrl $vc V, period $per s"
  echo "out_rise_ps = $&out_rise_ps"
  echo "out_fall_ps = $&out_fall_ps"
  echo "lat_rise_ps = $&lat_rise_ps"
  echo "lat_fall_ps = $&lat_fall_ps"
  echo "duty_in_pct = $&duty_in_pct"
  echo "duty_out_pct = $&duty_out_pct"
  echo "power_ten_mw = $&power_ten_mw"
  echo "cin_ff = $&cin_ff"
  let delay_max = max(delay_max, max(max(tr, tf), max(lr, lf))*1e12)
  let duty_err_max = max(duty_err_max, abs(duty_out_pct - duty_in_pct))
  if $point ne 1
    let power_max = max(power_max, power_ten_mw)
  end
end

echo "delay_max_ps = $&delay_max"
echo "duty_error_max_pct = $&duty_err_max"
echo "power_ten_500mhz_max_mw = $&power_max"
if failures > 0
  quit 1
end
.endc
.end
