rail_detect testbench
* ---------------------------------------------------------------
* rail_detect.sp   Rail thresholds, hysteresis, kickback, speed
* ---------------------------------------------------------------
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include ../circuits/rail_detect.sp
.include ../circuits/start_gate.sp
.include ../circuits/delay_line.sp
.include ../circuits/line_input.sp
.include ../circuits/delay_cell.sp
.include ../circuits/replica_bias.sp
.include ../circuits/loop_cap.sp

.param vdd=1.8
.param ripple=0

* ---------------------------------------------------------------
* Sweep plan
* ---------------------------------------------------------------
* vctrl crosses each threshold at the slow rate inside a window of
* +-margin around where the pass before found it, and moves between
* windows in fast_time. The first pass starts from guesses near
* vtop + 80 mV and the load copy, at 0.1 V/us in its windows and 2 us
* between them. The control block sets every pass.
.param hi_trip_at={vdd-0.27} hi_rel_at={vdd-0.28} lo_trip_at=0.93 lo_rel_at=0.94
.param margin=25m  slow=1e5  fast_time=2u  hold=0.2u
.param v_mid=1.3   v_top={vdd-0.15}  v_bot=0.8  v_end=1.25
.param window={2*margin/slow}

.param t1={hold}
.param t2={t1+fast_time}   t3={t2+window}     t4={t3+fast_time}   t5={t4+hold}
.param t6={t5+fast_time}   t7={t6+window}     t8={t7+fast_time}   t9={t8+window}
.param t10={t9+fast_time}  t11={t10+hold}     t12={t11+fast_time} t13={t12+window}
.param t14={t13+fast_time}

* Fall through the low trip for the response time, behind 100 ohm
.param lo_rate=10e6  step_span=40m  rsrc=100k  rstep=1T

* ---------------------------------------------------------------
* Supplies and mode levels
* ---------------------------------------------------------------
Vdd   vdd   0 {vdd}
Vdet  vdd_det 0 {vdd}
Vss   vss   0 0
Vcode code  0 0
Vin   in_src 0 0
Vstart startb 0 {vdd}
Rin   in_src line_in 100

* ---------------------------------------------------------------
* vctrl
* ---------------------------------------------------------------
* A ramp behind 100 kohm stands in for the pump in the sweeps. The
* response time is taken with that path open and Vstep driving vctrl.
* Vsense carries the detector's own gate current.
Vramp vctrl_ramp 0 pwl(0 {v_mid} {t1} {v_mid} {t2} {hi_trip_at-margin} {t3} {hi_trip_at+margin}
+ {t4} {v_top} {t5} {v_top} {t6} {hi_rel_at+margin} {t7} {hi_rel_at-margin}
+ {t8} {lo_trip_at+margin} {t9} {lo_trip_at-margin} {t10} {v_bot} {t11} {v_bot}
+ {t12} {lo_rel_at-margin} {t13} {lo_rel_at+margin} {t14} {v_end})
Vrip  vctrl_src vctrl_ramp sin(0 {ripple} 1meg)
Rsrc  vctrl_src vctrl {rsrc}
Vstep vstep_src 0 pwl(0 {lo_trip_at+step_span} 20n {lo_trip_at+step_span}
+ {20n+2*step_span/lo_rate} {lo_trip_at-step_span})
Rstep vstep_src vctrl {rstep}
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

* rail_lo also enters the start gate through a static inverter into its two reset gates.
Xgate_lo   rail_lob rail_lo vdd vss start_gate_static
Xgate_rst  rst      startb  rail_lob vdd vss start_gate_nand
Xgate_prst pfd_rst  startb  rail_lob vdd vss start_gate_nand

* D-pin input pair of sky130_fd_sc_hd__dfxtp_1
.subckt rail_detect_bench_d_pin d q vdd vss
Xmn q d vss vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; dfxtp_1 D input
Xmp q d vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; dfxtp_1 D input
.ends

* Gear integration: with the trapezoidal rule the low comparator rings at
* each snap, and its kick read 0.7 fC at a 2 ns step against 0.06 fC at
* 0.25 ns. Gear gives under 0.1 fC from 1 ns to 5 ns.
.options method=gear
.control
set num_threads=1
set failures = 0
set margin = 0.025

* ---------------------------------------------------------------
* Coarse pass: where the windows go
* ---------------------------------------------------------------
set slow = 1e5
set fast_time = 2e-6
set hold = 0.2e-6
alterparam margin=$margin
alterparam slow=$slow
alterparam fast_time=$fast_time
alterparam hold=$hold
reset
let t_stop = 3*$hold + 7*$fast_time + 8*$margin/$slow
tran 20n $&t_stop 0 20n
let half = v(vdd)[0]/2

let c_hi_trip = -1
let c_hi_rel = -1
let c_lo_trip = -1
let c_lo_rel = -1
meas tran c_hi_trip when v(rail_hi)=half rise=1
meas tran c_hi_rel  when v(rail_hi)=half fall=1
meas tran c_lo_trip when v(rail_lo)=half rise=1
meas tran c_lo_rel  when v(rail_lo)=half fall=1
if c_hi_trip < 0 or c_hi_rel < 0 or c_lo_trip < 0 or c_lo_rel < 0
  echo "rail_detect: an output never switched in the coarse pass, failed"
  quit 1
end
let c_vh_trip = -1
let c_vh_rel = -1
let c_vl_trip = -1
let c_vl_rel = -1
meas tran c_vh_trip find v(vctrl) at=c_hi_trip
meas tran c_vh_rel  find v(vctrl) at=c_hi_rel
meas tran c_vl_trip find v(vctrl) at=c_lo_trip
meas tran c_vl_rel  find v(vctrl) at=c_lo_rel
if c_vh_trip < 0 or c_vh_rel < 0 or c_vl_trip < 0 or c_vl_rel < 0
  echo "rail_detect: coarse threshold measure failed"
  quit 1
end
set hit = $&c_vh_trip
set hir = $&c_vh_rel
set lot = $&c_vl_trip
set lor = $&c_vl_rel

* ---------------------------------------------------------------
* Clean sweep: thresholds, kickback, current
* ---------------------------------------------------------------
* 10 mV/us through each window
set slow = 1e4
set fast_time = 0.5e-6
set hold = 1e-6
alterparam hi_trip_at=$hit
alterparam hi_rel_at=$hir
alterparam lo_trip_at=$lot
alterparam lo_rel_at=$lor
alterparam slow=$slow
alterparam fast_time=$fast_time
alterparam hold=$hold
reset
let t_stop = 3*$hold + 7*$fast_time + 8*$margin/$slow
tran 5n $&t_stop 0 5n
let half = v(vdd)[0]/2
let failures = $failures

* Measure windows: the second half of the first hold, at the top and at the bottom
let t_idle = $hold/2
let t_idle_end = $hold
let t_top = 1.5*$hold + 2*$fast_time + 2*$margin/$slow
let t_top_end = t_top + $hold/2
let t_bot = 2.5*$hold + 5*$fast_time + 6*$margin/$slow
let t_bot_end = t_bot + $hold/2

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
  quit 1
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
  quit 1
end

* A threshold found outside its window was crossed at the fast rate.
let slack = $margin - 0.010
if abs(vh_trip-$hit) > slack or abs(vh_rel-$hir) > slack or abs(vl_trip-$lot) > slack or abs(vl_rel-$lor) > slack
  echo "rail_detect: a threshold lies outside its slow window, failed"
  let failures = failures + 1
end

* Each output must stay put while vctrl sits between the thresholds.
let hi_idle = 1
let lo_idle = 1
meas tran hi_idle max v(rail_hi) from=t_idle to=t_idle_end
meas tran lo_idle max v(rail_lo) from=t_idle to=t_idle_end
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
  quit 1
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
let i_vtop = 1
meas tran i_idle avg i(Vdet) from=t_idle to=t_idle_end
meas tran i_hi   avg i(Vdet) from=t_top to=t_top_end
meas tran i_lo   avg i(Vdet) from=t_bot to=t_bot_end
meas tran i_vtop avg i(Vsense_top) from=t_idle to=t_idle_end
if i_idle > 0 or i_hi > 0 or i_lo > 0 or i_vtop > 0
  echo "rail_detect: supply current measure failed"
  let failures = failures + 1
end
set failures = $&failures

* ---------------------------------------------------------------
* Figures
* ---------------------------------------------------------------
let v_hi_trip_mv = vh_trip*1000
let v_hi_release_mv = vh_rel*1000
let v_lo_trip_mv = vl_trip*1000
let v_lo_release_mv = vl_rel*1000
let hi_hysteresis_mv = (vh_trip - vh_rel)*1000
let lo_hysteresis_mv = (vl_rel - vl_trip)*1000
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
print vtop_mv v_hi_trip_mv v_hi_release_mv hi_hysteresis_mv hi_above_vtop_mv hi_release_above_vtop_mv
print v_lo_trip_mv v_lo_release_mv lo_hysteresis_mv
print idd_idle_ua idd_hi_ua idd_lo_ua power_uw vtop_sink_ua
print kick_hi_fc kick_lo_fc
set hit = $&vh_trip
set hir = $&vh_rel
set lot = $&vl_trip
set lor = $&vl_rel

* ---------------------------------------------------------------
* Sweep with 8 mV peak-to-peak ripple at 1 MHz: no chatter
* ---------------------------------------------------------------
* The windows are centred on the clean thresholds, and 10 mV/us is
* below the ripple's own slope of 25 mV/us.
set hold = 0.2e-6
alterparam hi_trip_at=$hit
alterparam hi_rel_at=$hir
alterparam lo_trip_at=$lot
alterparam lo_rel_at=$lor
alterparam hold=$hold
alterparam ripple=4m
reset
let t_stop = 3*$hold + 7*$fast_time + 8*$margin/$slow
tran 10n $&t_stop 0 20n
let half = v(vdd)[0]/2
let failures = $failures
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
set failures = $&failures

* ---------------------------------------------------------------
* Response of rail_lo to vctrl falling through its trip
* ---------------------------------------------------------------
* Vstep drives vctrl through 100 ohm, from 40 mV above the clean trip
* to 40 mV below at lo_rate. 70 ns covers rates down to 2 mV/ns.
alterparam ripple=0
alterparam rsrc=1T
alterparam rstep=100
reset
tran 10p 70n 0 50p
let half = v(vdd)[0]/2
let failures = $failures
let t_lo_cross = -1
let t_lo_out = -1
meas tran t_lo_cross when v(vctrl)=$lot fall=1
meas tran t_lo_out   when v(rail_lo)=half rise=1
if t_lo_cross < 0 or t_lo_out < t_lo_cross
  echo "rail_detect: rail_lo did not answer the falling step, failed"
  quit 1
end
let lo_delay_ns = (t_lo_out - t_lo_cross)*1e9
print lo_delay_ns

if failures > 0
  echo "rail_detect: failed"
  quit 1
end
quit 0
.endc
.end
