ref_stop testbench
* ---------------------------------------------------------------
* ref_stop.sp   PFD and pump when the reference stops in lock: DN runs
* vctrl down until rail_lo trips, and rail_lo then holds the PFD in reset
* ---------------------------------------------------------------
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include ../circuits/start_gate.sp
.include ../circuits/pfd.sp
.include ../circuits/charge_pump.sp
.include ../circuits/loop_cap.sp
.include ../circuits/rail_detect.sp

.param vdd=1.8
.param period=2n
.param edge=100p
.param last_ref=40n

* ---------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------
Vdd  vdd  0 {vdd}
Vss  vss  0 0
Vtop vtop_src 0 {vdd-0.35}
Rtop vtop_src vtop 100

* A diode-connected tail copy carrying 126 uA stands in for the replica bias.
Vbias vbias 0 {vdd}
Xtail vbp vbp vbias vbias sky130_fd_pr__pfet_01v8 w=60 l=0.3 ad=17.4 as=17.4 pd=120.58 ps=120.58 ; cell tail size
Itail vbp vss 126u
Cw_vbp vbp vss 30f

* ---------------------------------------------------------------
* Clocks
* ---------------------------------------------------------------
* Locked loop: fb is the reference one period late. The reference stops
* after its edge at last_ref, so fb makes one more edge than the reference.
Vref ref_s 0 pulse(0 {vdd} 2n {edge} {edge} {period/2-edge} {period} {last_ref/period})
Vfb  fb_s  0 pulse(0 {vdd} 4n {edge} {edge} {period/2-edge} {period} {last_ref/period})
Rref ref_s ref 100
Rfb  fb_s  fb  100
Vstartb startb 0 {vdd}
Vsetupb setupb 0 {vdd}
Vsoft soft 0 0
Vcap2 cap2 0 0
Vcap1 cap1 0 {vdd}
Vcap0 cap0 0 {vdd}

Xgate ref fb startb rail_lo ref_g fb_g pfd_rst up_hold vdd vss start_gate
Xpfd ref_g fb_g pfd_rst up_hold up upb dn dnb vdd vss pfd
Xpump up upb dn dnb vbp setupb soft vtop vctrl vdd vss charge_pump
Xcap vctrl cap2 cap1 cap0 vtop vdd vss loop_cap
Cw_vctrl vctrl vss 30f
Xrail vctrl vtop rail_hi rail_lo vdd vss rail_detect
Cw_rail_lo rail_lo vss 30f
* The loop is locked, so the start gate's hold has long been released
.ic v(vctrl)=1.2 v(up_hold)=0

.options method=trap
.control
set num_threads=1
tran 5p 240n 0 20p
let vh = v(vdd)[0]/2
* measures, preset so a failure is seen
let t_trip = -1
let dn_end = -1
let up_end = -1
let vctrl_trip = -1
let vctrl_end = -1
let vctrl_min = -1
let rail_lo_end = -1
meas tran t_trip when v(rail_lo)=$&vh rise=1 td=40n
meas tran dn_end find v(dn) at=230n
meas tran up_end find v(up) at=230n
meas tran vctrl_trip find v(vctrl) at=t_trip
meas tran vctrl_end find v(vctrl) at=240n
meas tran vctrl_min min v(vctrl) from=40n to=240n
meas tran rail_lo_end find v(rail_lo) at=240n
if t_trip = -1 or dn_end = -1 or up_end = -1 or vctrl_trip = -1 or vctrl_end = -1 or vctrl_min = -1 or rail_lo_end = -1
  echo "ref_stop: measure failed"
  quit 1
end
let trip_ns = t_trip*1e9
let dn_end_mv = dn_end*1000
let up_end_mv = up_end*1000
let vctrl_trip_mv = vctrl_trip*1000
let vctrl_end_mv = vctrl_end*1000
let vctrl_min_mv = vctrl_min*1000
let rail_lo_end_mv = rail_lo_end*1000
echo rail_lo_trip_ns = $&trip_ns
echo vctrl_at_trip_mv = $&vctrl_trip_mv
echo vctrl_min_mv = $&vctrl_min_mv
echo vctrl_end_mv = $&vctrl_end_mv
echo dn_end_mv = $&dn_end_mv
echo up_end_mv = $&up_end_mv
echo rail_lo_end_mv = $&rail_lo_end_mv
.endc
.end
