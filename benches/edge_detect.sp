Colvane edge_detect testbench: guards, window, in-sequence capture
* ---------------------------------------------------------------
* edge_detect.sp   Guard flip points and capture of the edge detector
* ---------------------------------------------------------------
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include ../circuits/edge_detect.sp

.param vdd=1.8
.csparam vdd_cs={vdd}

* ---------------------------------------------------------------
* Synchroniser input of the logic, one per output
* ---------------------------------------------------------------
.subckt sync_load in vdd vss
Xmp y in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; flop data pin
Xmn y in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; flop data pin
cw  in vss 30f
.ends sync_load

* ---------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------
Vdd vdd 0 {vdd}
Vss vss 0 0

* ---------------------------------------------------------------
* ref_aux and fb, equal drives from equal receivers
* ---------------------------------------------------------------
Vref    ref_src 0 pulse(0 {vdd} 0.2n 80p 80p 920p 2n)
Rref    ref_src ref_w 100
Cref    ref_w 0 15f
Vpr_ref ref_w ref_aux 0

Vfb     fb_src 0 pulse(0 {vdd} 1n 80p 80p 920p 2n)
Rfb     fb_src fb_w 100
Cfb     fb_w 0 15f
Vpr_fb  fb_w fb 0

* ---------------------------------------------------------------
* Taps, placed by the control section like a line
* ---------------------------------------------------------------
Vph1  ph1_src  0 pulse(0 {vdd} 1n 80p 80p 920p 2n)
Vph2  ph2_src  0 pulse(0 {vdd} 1n 80p 80p 920p 2n)
Vph3  ph3_src  0 pulse(0 {vdd} 1n 80p 80p 920p 2n)
Vph4  ph4_src  0 pulse(0 {vdd} 1n 80p 80p 920p 2n)
Vph5  ph5_src  0 pulse(0 {vdd} 1n 80p 80p 920p 2n)
Vph6  ph6_src  0 pulse(0 {vdd} 1n 80p 80p 920p 2n)
Vph7  ph7_src  0 pulse(0 {vdd} 1n 80p 80p 920p 2n)
Vph8  ph8_src  0 pulse(0 {vdd} 1n 80p 80p 920p 2n)
Vph9  ph9_src  0 pulse(0 {vdd} 1n 80p 80p 920p 2n)
Vph10 ph10_src 0 pulse(0 {vdd} 1n 80p 80p 920p 2n)
Rph1  ph1_src  ph1_w  1k
Rph2  ph2_src  ph2    1k
Rph3  ph3_src  ph3    1k
Rph4  ph4_src  ph4    1k
Rph5  ph5_src  ph5    1k
Rph6  ph6_src  ph6    1k
Rph7  ph7_src  ph7    1k
Rph8  ph8_src  ph8    1k
Rph9  ph9_src  ph9    1k
Rph10 ph10_src ph10_w 1k
Cph1  ph1_w  0 10f
Cph2  ph2    0 10f
Cph3  ph3    0 10f
Cph4  ph4    0 10f
Cph5  ph5    0 10f
Cph6  ph6    0 10f
Cph7  ph7    0 10f
Cph8  ph8    0 10f
Cph9  ph9    0 10f
Cph10 ph10_w 0 10f
Vpr_ph1  ph1_w  ph1  0
Vpr_ph10 ph10_w ph10 0

* ---------------------------------------------------------------
* Logic controls
* ---------------------------------------------------------------
Varm    arm_src 0 pwl(0 0 4.5n 0 4.6n {vdd} 10.6n {vdd} 10.7n 0)
Rarm    arm_src arm_w 100
Carm    arm_w 0 10f
Vpr_arm arm_w arm 0

Vsel3  sel3_src  0 0
Vsel4  sel4_src  0 0
Vsel5  sel5_src  0 0
Vsel6  sel6_src  0 0
Vsel7  sel7_src  0 {vdd}
Vsel8  sel8_src  0 0
Vsel9  sel9_src  0 0
Vsel10 sel10_src 0 0
Rsel3  sel3_src  sel3  1k
Rsel4  sel4_src  sel4  1k
Rsel5  sel5_src  sel5  1k
Rsel6  sel6_src  sel6  1k
Rsel7  sel7_src  sel7  1k
Rsel8  sel8_src  sel8  1k
Rsel9  sel9_src  sel9  1k
Rsel10 sel10_src sel10 1k
Csel3  sel3  0 10f
Csel4  sel4  0 10f
Csel5  sel5  0 10f
Csel6  sel6  0 10f
Csel7  sel7  0 10f
Csel8  sel8  0 10f
Csel9  sel9  0 10f
Csel10 sel10 0 10f

* ---------------------------------------------------------------
* Device under test and output loads
* ---------------------------------------------------------------
Xdut ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ref_aux fb arm
+ sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10
+ d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d_verify d_audit vdd vss edge_detect

Xl1  d1       vdd vss sync_load
Xl2  d2       vdd vss sync_load
Xl3  d3       vdd vss sync_load
Xl4  d4       vdd vss sync_load
Xl5  d5       vdd vss sync_load
Xl6  d6       vdd vss sync_load
Xl7  d7       vdd vss sync_load
Xl8  d8       vdd vss sync_load
Xl9  d9       vdd vss sync_load
Xl10 d10      vdd vss sync_load
Xlv  d_verify vdd vss sync_load
Xla  d_audit  vdd vss sync_load

.options method=trap

* ---------------------------------------------------------------
* Control
* ---------------------------------------------------------------
* Long run: arm rises at 4.5 ns and is resynchronised at 5.24 ns, so the
* window runs from the ref_aux edge at 6.24 ns to the one at 8.24 ns.
* Outputs are read at 10.5 ns, after one more rising edge, and at 12.8 ns
* once the resynchronised arm has fallen. Short runs move arm to 0.5 ns,
* so their window runs from 2.24 ns to 4.24 ns and outputs are read at
* 5.1 ns. Comparisons use gt and lt, because > and < redirect in ngspice.
.control
set num_threads=1
set noaskquit

let vsup = $&vdd_cs
let vh   = vsup / 2
let per  = 2e-9
let bad  = 0

* A figure left at -1e9 after the long run means its measure failed.
let qv = -1
let qa = -1
let clr = 1e9
let tco_tap_ps = -1e9
let tco_verify_ps = -1e9
let tco_audit_ps = -1e9
let cin_ref_aux_ff = -1e9
let cin_fb_ff = -1e9
let cin_ph1_ff = -1e9
let cin_ph10_ff = -1e9
let cin_arm_ff = -1e9
let power_idle_mw = -1e9
let power_armed_mw = -1e9
let energy_window_pj = -1e9

* ---------------------------------------------------------------
* Long run: 200 ps cells from 250 ps, tap 7, fb 300 ps early
* ---------------------------------------------------------------
let t_open = 6.24e-9
foreach i 1 2 3 4 5 6 7 8 9 10
  let x = t_open + 250e-12 + ($i - 1) * 200e-12 - 40e-12
  let td = x - per * floor(x / per)
  alter @vph{$i}[pulse] = [ 0 $&vsup $&td 80e-12 80e-12 920e-12 2e-9 ]
end
let x = t_open + per - 300e-12 - 40e-12
let td = x - per * floor(x / per)
alter @vfb[pulse] = [ 0 $&vsup $&td 80e-12 80e-12 920e-12 2e-9 ]
tran 2p 13n 0 5p

foreach i 1 2 3 4 5 6 7 8 9 10
  meas tran q{$i} find v(d{$i}) at=10.5e-9
end
meas tran qv find v(d_verify) at=10.5e-9
meas tran qa find v(d_audit) at=10.5e-9
meas tran c1 find v(d1) at=12.8e-9
meas tran c7 find v(d7) at=12.8e-9
meas tran c10 find v(d10) at=12.8e-9
meas tran cv find v(d_verify) at=12.8e-9
meas tran ca find v(d_audit) at=12.8e-9
meas tran tco_tap trig v(ref_aux) val=$&vh rise=5 targ v(d7) val=$&vh rise=1
meas tran tco_verify trig v(ref_aux) val=$&vh rise=5 targ v(d_verify) val=$&vh rise=1
meas tran tco_audit trig v(ref_aux) val=$&vh rise=5 targ v(d_audit) val=$&vh rise=1
meas tran q_ref  integ i(vpr_ref)  from=10.15e-9 to=10.8e-9
meas tran q_fb   integ i(vpr_fb)   from=9.85e-9  to=10.5e-9
meas tran q_ph1  integ i(vpr_ph1)  from=8.4e-9   to=9.05e-9
meas tran q_ph10 integ i(vpr_ph10) from=10.2e-9  to=10.85e-9
meas tran q_arm  integ i(vpr_arm)  from=4.4e-9   to=5.1e-9
meas tran i_idle  avg i(vdd) from=2.24e-9 to=4.24e-9
meas tran i_armed avg i(vdd) from=9.24e-9 to=11.24e-9
meas tran q_win  integ i(vdd) from=6.24e-9 to=10.24e-9
set run_plot = $curplot
setplot const
let q = vector(10)
foreach i 1 2 3 4 5 6 7 8 9 10
  let q[$i - 1] = {$run_plot}.q{$i}
end
let qv = {$run_plot}.qv
let qa = {$run_plot}.qa
let clr = {$run_plot}.c1 + {$run_plot}.c7 + {$run_plot}.c10 + {$run_plot}.cv + {$run_plot}.ca
let tco_tap_ps     = {$run_plot}.tco_tap * 1e12
let tco_verify_ps  = {$run_plot}.tco_verify * 1e12
let tco_audit_ps   = {$run_plot}.tco_audit * 1e12
let cin_ref_aux_ff = {$run_plot}.q_ref / vsup * 1e15
let cin_fb_ff      = {$run_plot}.q_fb / vsup * 1e15
let cin_ph1_ff     = {$run_plot}.q_ph1 / vsup * 1e15
let cin_ph10_ff    = {$run_plot}.q_ph10 / vsup * 1e15
let cin_arm_ff     = {$run_plot}.q_arm / vsup * 1e15
let power_idle_mw  = -{$run_plot}.i_idle * vsup * 1e3
let power_armed_mw = -{$run_plot}.i_armed * vsup * 1e3
let energy_window_pj = (-{$run_plot}.q_win + {$run_plot}.i_armed * 4e-9) * vsup * 1e12
destroy $run_plot

let nominal_code = 0
let chain = 1
foreach i 1 2 3 4 5 6 7 8 9 10
  if q[$i - 1] gt vh
    if chain gt 0
      let nominal_code = $i
    end
  else
    let chain = 0
  end
end
let cleared = clr lt vh
if nominal_code lt 9
  let bad = 1
end
if qv lt vh
  let bad = 1
end
if qa lt vh
  let bad = 1
end
if cleared lt 1
  let bad = 1
end
if tco_tap_ps lt -1e8
  let bad = 1
end
if tco_verify_ps lt -1e8
  let bad = 1
end
if tco_audit_ps lt -1e8
  let bad = 1
end
if cin_ref_aux_ff lt -1e8
  let bad = 1
end
if cin_fb_ff lt -1e8
  let bad = 1
end
if cin_ph1_ff lt -1e8
  let bad = 1
end
if cin_ph10_ff lt -1e8
  let bad = 1
end
if cin_arm_ff lt -1e8
  let bad = 1
end
if power_idle_mw lt -1e8
  let bad = 1
end
if power_armed_mw lt -1e8
  let bad = 1
end
if energy_window_pj lt -1e8
  let bad = 1
end

* ---------------------------------------------------------------
* Short runs from here on
* ---------------------------------------------------------------
alter @varm[pwl] = [ 0 0 0.5e-9 0 0.6e-9 $&vsup 20e-9 $&vsup ]
let t_open = 2.24e-9
foreach i 1 2 3 4 5 6 7 8 9 10
  let x = t_open + 250e-12 + ($i - 1) * 200e-12 - 40e-12
  let td = x - per * floor(x / per)
  alter @vph{$i}[pulse] = [ 0 $&vsup $&td 80e-12 80e-12 920e-12 2e-9 ]
end

* ---------------------------------------------------------------
* Guard sweep, coarse: fb early by tg, 40 ps steps
* ---------------------------------------------------------------
let first_v = 0
let first_a = 0
let last_v = 0
let last_a = 0
let flips_v = 0
let flips_a = 0
let tg = 20e-12
while tg le 341e-12
  let x = t_open + per - tg - 40e-12
  let td = x - per * floor(x / per)
  alter @vfb[pulse] = [ 0 $&vsup $&td 80e-12 80e-12 920e-12 2e-9 ]
  tran 2p 5.2n 0 5p
  meas tran qv find v(d_verify) at=5.1e-9
  meas tran qa find v(d_audit) at=5.1e-9
  set run_plot = $curplot
  setplot const
  let now_v = {$run_plot}.qv gt vh
  let now_a = {$run_plot}.qa gt vh
  destroy $run_plot
  if now_v ne last_v
    let flips_v = flips_v + 1
    let first_v = tg
  end
  if now_a ne last_a
    let flips_a = flips_a + 1
    let first_a = tg
  end
  let last_v = now_v
  let last_a = now_a
  let tg = tg + 40e-12
end
if flips_v ne 1
  let bad = 1
end
if flips_a ne 1
  let bad = 1
end

* ---------------------------------------------------------------
* Guard sweep, fine: 5 ps steps across each flip
* ---------------------------------------------------------------
let t_gv = 0
let flips = 0
let last = 0
let tg = first_v - 40e-12
while tg le first_v + 1e-12
  let x = t_open + per - tg - 40e-12
  let td = x - per * floor(x / per)
  alter @vfb[pulse] = [ 0 $&vsup $&td 80e-12 80e-12 920e-12 2e-9 ]
  tran 2p 5.2n 0 5p
  meas tran qv find v(d_verify) at=5.1e-9
  set run_plot = $curplot
  setplot const
  let now = {$run_plot}.qv gt vh
  destroy $run_plot
  if now ne last
    let flips = flips + 1
    let t_gv = tg - 2.5e-12
  end
  let last = now
  let tg = tg + 5e-12
end
if flips ne 1
  let bad = 1
end

let t_ga = 0
let flips = 0
let last = 0
let tg = first_a - 40e-12
while tg le first_a + 1e-12
  let x = t_open + per - tg - 40e-12
  let td = x - per * floor(x / per)
  alter @vfb[pulse] = [ 0 $&vsup $&td 80e-12 80e-12 920e-12 2e-9 ]
  tran 2p 5.2n 0 5p
  meas tran qa find v(d_audit) at=5.1e-9
  set run_plot = $curplot
  setplot const
  let now = {$run_plot}.qa gt vh
  destroy $run_plot
  if now ne last
    let flips = flips + 1
    let t_ga = tg - 2.5e-12
  end
  let last = now
  let tg = tg + 5e-12
end
if flips ne 1
  let bad = 1
end
let t_gv_ps = t_gv * 1e12
let t_ga_ps = t_ga * 1e12

* ---------------------------------------------------------------
* Window edges: one edge on ph1 after the opening edge, one edge on
* ph2 around the closing edge, each found to 3 ps by bisection
* ---------------------------------------------------------------
let lo = 0
let hi = 400e-12
while hi - lo gt 3e-12
  let mid = (lo + hi) / 2
  let td = t_open + mid - 40e-12
  alter @vph1[pulse] = [ 0 $&vsup $&td 80e-12 80e-12 920e-12 100e-9 ]
  tran 2p 5.2n 0 5p
  meas tran qo find v(d1) at=5.1e-9
  set run_plot = $curplot
  setplot const
  let now = {$run_plot}.qo gt vh
  destroy $run_plot
  if now eq 1
    let hi = mid
  else
    let lo = mid
  end
end
let open_offset_ps = (lo + hi) / 2 * 1e12
let x = t_open + 250e-12 - 40e-12
let td = x - per * floor(x / per)
alter @vph1[pulse] = [ 0 $&vsup $&td 80e-12 80e-12 920e-12 2e-9 ]

let lo = -200e-12
let hi = 400e-12
while hi - lo gt 3e-12
  let mid = (lo + hi) / 2
  let td = t_open + per + mid - 40e-12
  alter @vph2[pulse] = [ 0 $&vsup $&td 80e-12 80e-12 920e-12 100e-9 ]
  tran 2p 5.2n 0 5p
  meas tran qc find v(d2) at=5.1e-9
  set run_plot = $curplot
  setplot const
  let now = {$run_plot}.qc gt vh
  destroy $run_plot
  if now eq 1
    let lo = mid
  else
    let hi = mid
  end
end
let close_offset_ps = (lo + hi) / 2 * 1e12
if open_offset_ps gt 390
  let bad = 1
end
if close_offset_ps lt -190
  let bad = 1
end

* ---------------------------------------------------------------
* In sequence: 340 ps cells from 280 ps. Taps 1 to 6 fall inside the
* window and tap 7 after it, so the previous cycle's ph8, ph9 and ph10
* land 660, 1000 and 1340 ps into the window while latch 7 is clear.
* ---------------------------------------------------------------
foreach i 1 2 3 4 5 6 7 8 9 10
  let x = t_open + 280e-12 + ($i - 1) * 340e-12 - 40e-12
  let td = x - per * floor(x / per)
  alter @vph{$i}[pulse] = [ 0 $&vsup $&td 80e-12 80e-12 920e-12 2e-9 ]
end
tran 2p 5.2n 0 5p
foreach i 1 2 3 4 5 6 7 8 9 10
  meas tran s{$i} find v(d{$i}) at=5.1e-9
end
set run_plot = $curplot
setplot const
let s = vector(10)
foreach i 1 2 3 4 5 6 7 8 9 10
  let s[$i - 1] = {$run_plot}.s{$i}
end
destroy $run_plot
let in_sequence = 1
foreach i 1 2 3 4 5 6
  if s[$i - 1] lt vh
    let in_sequence = 0
  end
end
foreach i 7 8 9 10
  if s[$i - 1] gt vh
    let in_sequence = 0
  end
end
if in_sequence lt 1
  let bad = 1
end

* ---------------------------------------------------------------
* DETECT at 500 MHz: 180 ps cells from 250 ps, 400 ps after the tap,
* then VERIFY downwards from the captured tap
* ---------------------------------------------------------------
foreach i 1 2 3 4 5 6 7 8 9 10
  let x = t_open + 250e-12 + ($i - 1) * 180e-12 - 40e-12
  let td = x - per * floor(x / per)
  alter @vph{$i}[pulse] = [ 0 $&vsup $&td 80e-12 80e-12 920e-12 2e-9 ]
end
tran 2p 5.2n 0 5p
foreach i 1 2 3 4 5 6 7 8 9 10
  meas tran s{$i} find v(d{$i}) at=5.1e-9
end
set run_plot = $curplot
setplot const
foreach i 1 2 3 4 5 6 7 8 9 10
  let s[$i - 1] = {$run_plot}.s{$i}
end
destroy $run_plot
let code_k = 0
let chain = 1
foreach i 1 2 3 4 5 6 7 8 9 10
  if s[$i - 1] gt vh
    if chain gt 0
      let code_k = $i
    end
  else
    let chain = 0
  end
end

let verify_k = 0
alter vsel7 = 0
foreach k 10 9 8 7 6 5 4 3
  if verify_k eq 0
    if $k le code_k
      alter vsel{$k} = $&vsup
      let x = t_open + 250e-12 + ($k - 1) * 180e-12 + 400e-12 - 40e-12
      let td = x - per * floor(x / per)
      alter @vfb[pulse] = [ 0 $&vsup $&td 80e-12 80e-12 920e-12 2e-9 ]
      tran 2p 5.2n 0 5p
      meas tran qv find v(d_verify) at=5.1e-9
      set run_plot = $curplot
      setplot const
      let now = {$run_plot}.qv gt vh
      destroy $run_plot
      alter vsel{$k} = 0
      if now eq 1
        let verify_k = $k
      end
    end
  end
end
if code_k lt 3
  let bad = 1
end
if verify_k lt 3
  let bad = 1
end

* ---------------------------------------------------------------
* Print
* ---------------------------------------------------------------
print t_gv_ps t_ga_ps
print open_offset_ps close_offset_ps
print nominal_code cleared in_sequence
print code_k verify_k
print tco_tap_ps tco_verify_ps tco_audit_ps
print cin_ref_aux_ff cin_fb_ff cin_ph1_ff cin_ph10_ff cin_arm_ff
print power_idle_mw power_armed_mw energy_window_pj
if bad gt 0
  echo "edge_detect: a measurement failed or a check did not hold"
  quit 1
end
quit 0
.endc
.end
