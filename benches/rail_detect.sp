rail_detect testbench
* ---------------------------------------------------------------
* rail_detect.sp   Rail thresholds, hysteresis, kickback, current
* ---------------------------------------------------------------
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include ../circuits/rail_detect.sp
.include ../circuits/delay_line.sp
.include ../circuits/line_input.sp
.include ../circuits/delay_cell.sp
.include ../circuits/replica_bias.sp
.include ../circuits/loop_cap.sp

.param vdd=1.8
.param ripple=0

* ---------------------------------------------------------------
* Supplies and mode levels
* ---------------------------------------------------------------
Vdd   vdd   0 {vdd}
Vdet  vdd_det 0 {vdd}
Vss   vss   0 0
Vcode code  0 0
Vin   in_src 0 0
Rin   in_src line_in 100

* ---------------------------------------------------------------
* vctrl
* ---------------------------------------------------------------
* Slow ramps through each threshold (10 mV/us) behind 100 kohm stand in for the
* pump. The measure windows in the control block follow these break points.
* Vsense carries the detector's own gate current.
Vramp vctrl_ramp 0 pwl(0 1.3 5u 1.3 10u {vdd-0.40} 35u {vdd-0.15} 40u {vdd-0.15} 65u {vdd-0.40}
+ 67u 1.25 70u 1.25 115u 0.80 120u 0.80 165u 1.25 170u 1.25)
Vrip  vctrl_src vctrl_ramp sin(0 {ripple} 1meg)
Rsrc  vctrl_src vctrl 100k
Vsense vctrl vctrl_dut 0

* ---------------------------------------------------------------
* Line, replica bias and loop capacitance on vctrl
* ---------------------------------------------------------------
* The line is held still, and its replica bias supplies vtop. The loop
* capacitance is at its smallest code (240 fF).
Xline line_in tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10
+ vctrl vbp vtop vdd vss delay_line
Xcap  vctrl code code code vtop vdd vss loop_cap

* ---------------------------------------------------------------
* Detector and its loads
* ---------------------------------------------------------------
* The detector has its own supply source, and Vsense_top carries what its divider sinks into vtop.
Vsense_top vtop vtop_dut 0
Xdut vctrl_dut vtop_dut rail_hi rail_lo vdd_det vss rail_detect

* Each output crosses the macro (30 fF) to the first flip-flop of a synchroniser.
Cw_hi rail_hi vss 30f
Cw_lo rail_lo vss 30f
Xsync_hi rail_hi sync_hi vdd vss rail_detect_bench_d_pin
Xsync_lo rail_lo sync_lo vdd vss rail_detect_bench_d_pin

* D-pin input pair of sky130_fd_sc_hd__dfxtp_1
.subckt rail_detect_bench_d_pin d q vdd vss
Xmn q d vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; dfxtp_1 D input
Xmp q d vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; dfxtp_1 D input
.ends

.options method=trap
.control
set num_threads=1
let failures = 0

* ---------------------------------------------------------------
* Clean sweep: thresholds, kickback, current
* ---------------------------------------------------------------
* A 2 ns step keeps trapezoidal ringing at each snap out of the kick charge.
tran 2n 170u 0 2n
let half = v(vdd)[0]/2

let t_hi_trip = -1
let t_hi_rel = -1
let t_lo_trip = -1
let t_lo_rel = -1
meas tran t_hi_trip when v(rail_hi)=half rise=1
meas tran t_hi_rel  when v(rail_hi)=half fall=1
meas tran t_lo_trip when v(rail_lo)=half rise=1
meas tran t_lo_rel  when v(rail_lo)=half fall=1
if t_hi_trip < 0 or t_hi_rel < 0 or t_lo_trip < 0 or t_lo_rel < 0
  echo "rail_detect: an output never switched, failed"
  let failures = failures + 1
  let t_hi_trip = 20u
  let t_hi_rel = 50u
  let t_lo_trip = 90u
  let t_lo_rel = 140u
end

let vh_trip = -1
let vh_rel = -1
let vl_trip = -1
let vl_rel = -1
let vtop_hi = -1
meas tran vh_trip find v(vctrl) at=t_hi_trip
meas tran vh_rel  find v(vctrl) at=t_hi_rel
meas tran vl_trip find v(vctrl) at=t_lo_trip
meas tran vl_rel  find v(vctrl) at=t_lo_rel
meas tran vtop_hi find v(vtop)  at=t_hi_trip
if vh_trip < 0 or vh_rel < 0 or vl_trip < 0 or vl_rel < 0 or vtop_hi < 0
  echo "rail_detect: threshold measure failed"
  let failures = failures + 1
end

* Each output must stay put while vctrl sits between the thresholds.
let hi_idle = 1
let lo_idle = 1
meas tran hi_idle max v(rail_hi) from=3u to=5u
meas tran lo_idle max v(rail_lo) from=3u to=5u
if hi_idle > half or lo_idle > half
  echo "rail_detect: an output is asserted between the thresholds, failed"
  let failures = failures + 1
end

* Kick: the detector's gate charge at the middle of each hysteresis band, asserted
* less released. vctrl passes that level once each way, so the ramp's own charging
* cancels in the integral between the two crossings.
let vx_hi = (vh_trip + vh_rel)/2
let vx_lo = (vl_trip + vl_rel)/2
let tx_hi_up = -1
let tx_hi_down = -1
let tx_lo_down = -1
let tx_lo_up = -1
meas tran tx_hi_up   when v(vctrl)=vx_hi rise=1
meas tran tx_hi_down when v(vctrl)=vx_hi fall=1
meas tran tx_lo_down when v(vctrl)=vx_lo fall=1
meas tran tx_lo_up   when v(vctrl)=vx_lo rise=1
if tx_hi_up < 0 or tx_hi_down < tx_hi_up or tx_lo_down < 0 or tx_lo_up < tx_lo_down
  echo "rail_detect: kick window measure failed"
  let failures = failures + 1
  let tx_hi_up = 20u
  let tx_hi_down = 50u
  let tx_lo_down = 90u
  let tx_lo_up = 140u
end
let q_hi = 0
let q_lo = 0
meas tran q_hi integ i(Vsense) from=tx_hi_up to=tx_hi_down
meas tran q_lo integ i(Vsense) from=tx_lo_down to=tx_lo_up
let kick_hi = q_hi*1e15
let kick_lo = q_lo*1e15

* Supply current between the thresholds, and with each output asserted
let i_idle = 1
let i_hi = 1
let i_lo = 1
meas tran i_idle avg i(Vdet) from=3u to=5u
meas tran i_hi   avg i(Vdet) from=36u to=39u
meas tran i_lo   avg i(Vdet) from=116u to=119u
let i_vtop = 1
meas tran i_vtop avg i(Vsense_top) from=3u to=5u
if i_idle > 0 or i_hi > 0 or i_lo > 0
  echo "rail_detect: supply current measure failed"
  let failures = failures + 1
end

* ---------------------------------------------------------------
* Figures
* ---------------------------------------------------------------
let v_hi_trip_mv = vh_trip*1000
let v_hi_release_mv = vh_rel*1000
let v_lo_trip_mv = vl_trip*1000
let v_lo_release_mv = vl_rel*1000
let hi_above_vtop_mv = (vh_trip - vtop_hi)*1000
let hi_release_above_vtop_mv = (vh_rel - vtop_hi)*1000
let vtop_mv = vtop_hi*1000
let kick_hi_fc = kick_hi
let kick_lo_fc = kick_lo
let idd_idle_ua = -i_idle*1e6
let idd_hi_ua = -i_hi*1e6
let idd_lo_ua = -i_lo*1e6
let vtop_sink_ua = -i_vtop*1e6
let power_uw = max(max(idd_idle_ua, idd_hi_ua), idd_lo_ua)*v(vdd)[0]
print vtop_mv v_hi_trip_mv v_hi_release_mv hi_above_vtop_mv hi_release_above_vtop_mv
print v_lo_trip_mv v_lo_release_mv
print idd_idle_ua idd_hi_ua idd_lo_ua power_uw vtop_sink_ua
print kick_hi_fc kick_lo_fc

* ---------------------------------------------------------------
* Sweep with 8 mV peak-to-peak ripple at 1 MHz: no chatter
* ---------------------------------------------------------------
alterparam ripple=4m
reset
tran 10n 170u 0 20n
let half = v(vdd)[0]/2
let failures = tran1.failures
let t_hi_any = -1
let t_lo_any = -1
let t_hi_rise2 = -1
let t_hi_fall2 = -1
let t_lo_rise2 = -1
let t_lo_fall2 = -1
meas tran t_hi_any   when v(rail_hi)=half rise=1
meas tran t_lo_any   when v(rail_lo)=half rise=1
meas tran t_hi_rise2 when v(rail_hi)=half rise=2
meas tran t_hi_fall2 when v(rail_hi)=half fall=2
meas tran t_lo_rise2 when v(rail_lo)=half rise=2
meas tran t_lo_fall2 when v(rail_lo)=half fall=2
if t_hi_any < 0 or t_lo_any < 0
  echo "rail_detect: ripple sweep did not switch, failed"
  let failures = failures + 1
end
let chatter = 0
if t_hi_rise2 > 0 or t_hi_fall2 > 0 or t_lo_rise2 > 0 or t_lo_fall2 > 0
  echo "rail_detect: an output chatters under ripple, failed"
  let chatter = 1
  let failures = failures + 1
end
print chatter

if failures > 0
  echo "rail_detect: failed"
  quit 1
end
quit 0
.endc
.end
