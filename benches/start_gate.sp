start_gate testbench
* ---------------------------------------------------------------
* start_gate.sp   Path match, hold release and reset of the gate
* ---------------------------------------------------------------
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include ../circuits/in_buffer.sp
.include ../circuits/start_gate.sp
.include ../circuits/pfd.sp

.param vdd=1.8
.param period=2n
.param edge=100p
.param fb_lag=300p
.param t_rel=10.37n

* ---------------------------------------------------------------
* Supplies, clocks and startb
* ---------------------------------------------------------------
Vdd  vdd  0 {vdd}
Vss  vss  0 0
Vref ref_s 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
Vfb  fb_s  0 pulse(0 {vdd} {1n+fb_lag} {edge} {edge} {period/2-edge} {period})
Rref ref_s ref_pin 100
Rfb  fb_s  fb_pin  100
Vstartb startb_s 0 pwl(0 0 {t_rel} 0 {t_rel+50p} {vdd})
Rstartb startb_s startb 1k
Cstartb startb vss 10f

* receivers, equal as in the macro
Xref_buf ref_pin ref vdd vss in_buffer
Xfb_buf  fb_pin  fb  vdd vss in_buffer
Cw_ref ref vss 15f
Cw_fb  fb  vss 15f

* ---------------------------------------------------------------
* Gate under test, loaded by the PFD
* ---------------------------------------------------------------
Xdut ref fb startb vss ref_g fb_g pfd_rst up_hold vdd vss start_gate
Xpfd ref_g fb_g pfd_rst up_hold up upb dn dnb vdd vss pfd
Cw_ref_g   ref_g   vss 5f
Cw_fb_g    fb_g    vss 5f
Cw_pfd_rst pfd_rst vss 5f
Cw_up_hold up_hold vss 5f
* pump switch gates and wire
Cup  up  vss 15f
Cupb upb vss 15f
Cdn  dn  vss 15f
Cdnb dnb vss 15f

.options method=trap
.control
set num_threads=1
set psu = _ps
tran 2p 24n 0 5p
let vh = v(vdd)[0]/2
let vdd_v = v(vdd)[0]

* measures, preset so a failure is seen
let dref_r = -1
let dref_f = -1
let dfb_r = -1
let dfb_f = -1
let t_fb1 = -1
let t_hold = -1
let t_rstf = -1
meas tran dref_r trig v(ref) val=$&vh rise=8 targ v(ref_g) val=$&vh rise=8
meas tran dref_f trig v(ref) val=$&vh fall=8 targ v(ref_g) val=$&vh fall=8
meas tran dfb_r  trig v(fb)  val=$&vh rise=8 targ v(fb_g)  val=$&vh rise=8
meas tran dfb_f  trig v(fb)  val=$&vh fall=8 targ v(fb_g)  val=$&vh fall=8
meas tran t_fb1  when v(fb)=$&vh rise=1 td=10.37n
meas tran t_hold when v(up_hold)=$&vh fall=1 td=10.37n
meas tran t_rstf when v(pfd_rst)=$&vh fall=1 td=10.3n
let hold_before = -1
let hold_after = -1
meas tran hold_before find v(up_hold) at=10.3n
meas tran hold_after  find v(up_hold) at=23.9n
let rst_before = -1
meas tran rst_before find v(pfd_rst) at=10.3n
if dref_r = -1 or dref_f = -1 or dfb_r = -1 or dfb_f = -1 or t_fb1 = -1 or t_hold = -1 or t_rstf = -1 or hold_before = -1 or hold_after = -1 or rst_before = -1
  echo "start_gate measure failed"
  quit 1
end

let ref_rise_ps = dref_r*1e12
let ref_fall_ps = dref_f*1e12
let fb_rise_ps = dfb_r*1e12
let fb_fall_ps = dfb_f*1e12
let mism_rise_ps = (dfb_r - dref_r)*1e12
let mism_fall_ps = (dfb_f - dref_f)*1e12
let hold_release_ps = (t_hold - t_fb1)*1e12
let rst_release_ps = (t_rstf - 10.37e-9)*1e12
echo path_ref_rise$psu = $&ref_rise_ps
echo path_ref_fall$psu = $&ref_fall_ps
echo path_fb_rise$psu = $&fb_rise_ps
echo path_fb_fall$psu = $&fb_fall_ps
echo path_mismatch_rise$psu = $&mism_rise_ps
echo path_mismatch_fall$psu = $&mism_fall_ps
echo hold_release$psu = $&hold_release_ps
echo pfd_rst_release$psu = $&rst_release_ps

* up_hold high and pfd_rst high before release, up_hold low for good after
if hold_before < 0.9*vdd_v or rst_before < 0.9*vdd_v or hold_after > 0.1*vdd_v
  echo "start_gate levels wrong: up_hold $&hold_before V before, $&hold_after V after, pfd_rst $&rst_before V"
  quit 1
end
.endc
.end
