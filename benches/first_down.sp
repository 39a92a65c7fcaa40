first_down testbench
* ---------------------------------------------------------------
* first_down.sp   First PFD pulse after release, margin sweep
* ---------------------------------------------------------------
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include ../circuits/in_buffer.sp
.include ../circuits/start_gate.sp
.include ../circuits/pfd.sp
.include ../circuits/charge_pump.sp
.include ../circuits/loop_cap.sp

.param vdd=1.8
.param period=2n
.param edge=100p
.param t_rel=20.37n
.param t_pre=1n
.param t_off=1
.param t_res=1
.param ref_on=0
.param ref_off=1
.param line_on=0
.param line_off=1
.param pre_start=0

* ---------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------
Vdd  vdd  0 {vdd}
Vss  vss  0 0
Vtop vtop_src 0 {vdd-0.35}
Rtop vtop_src vtop 100

* ---------------------------------------------------------------
* Clocks, gated in their low phase
* ---------------------------------------------------------------
* Both pins see the same clock. The gates open and close 0.2 ns before a
* rising edge, so no edge is ever cut. Outside the preset cases both are
* open all the time.
Vclk clk 0 pulse(0 {vdd} 0.5n {edge} {edge} {period/2-edge} {period})
Bref ref_pin_s  0 v = v(clk)*((time > {ref_on} && time < {ref_off}) || time > {t_res} ? 1 : 0)
Blin line_pin_s 0 v = v(clk)*((time > {line_on} && time < {line_off}) || time > {t_res} ? 1 : 0)
Rref  ref_pin_s  ref_pin  100
Rlin  line_pin_s line_pin 100

* ---------------------------------------------------------------
* Mode inputs
* ---------------------------------------------------------------
* startb and setupb are low in SETUP and rise together at release. In the
* preset cases startb is high from t_pre so that the PFD can be left in a
* state, and falls again at t_off.
Bstartb startb 0 v = (time > {t_rel} || ({pre_start} > 0.5 && time > {t_pre} && time < {t_off})) ? {vdd} : 0
Bsetupb setupb 0 v = time > {t_rel} ? {vdd} : 0
Rstartb startb startb_d 1k
Rsetupb setupb setupb_d 1k
Cstartb startb_d vss 10f
Csetupb setupb_d vss 10f
Vsoft soft 0 {vdd}
Vcap2 cap2 0 {vdd}
Vcap1 cap1 0 0
Vcap0 cap0 0 0

* ---------------------------------------------------------------
* Receivers and the stand-in line
* ---------------------------------------------------------------
* The feedback is the reference delayed through a chain of loaded CMOS
* inverters, a stand-in for the delay line until that is designed. Its
* delay does not follow vctrl, so the sweep checks the detector's
* behaviour at a fixed margin rather than the loop's response.
Xref_buf  ref_pin  ref      vdd vss in_buffer
Xline_buf line_pin line_in  vdd vss in_buffer
Xchain    line_in  spine    vdd vss first_down_chain
Cspine    spine    vss 100f
Xfb_buf   spine    fb       vdd vss in_buffer
Cw_ref ref vss 15f
Cw_fb  fb  vss 15f

.subckt first_down_stage out in vdd vss
Xn   out  in   vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; stand-in line stage
Xp   out  in   vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; stand-in line stage
Cl   out  vss  20f
.ends first_down_stage

.subckt first_down_chain in out vdd vss
X1  n1  in  vdd vss first_down_stage
X2  n2  n1  vdd vss first_down_stage
X3  n3  n2  vdd vss first_down_stage
X4  n4  n3  vdd vss first_down_stage
X5  n5  n4  vdd vss first_down_stage
X6  n6  n5  vdd vss first_down_stage
X7  n7  n6  vdd vss first_down_stage
X8  n8  n7  vdd vss first_down_stage
X9  n9  n8  vdd vss first_down_stage
X10 out n9  vdd vss first_down_drv
.ends first_down_chain

.subckt first_down_drv out in vdd vss
Xn   out  in   vss  vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58      ; spine driver stand-in
Xp   out  in   vdd  vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58    ; spine driver stand-in
.ends first_down_drv

* ---------------------------------------------------------------
* Tail bias stand-in
* ---------------------------------------------------------------
Xtail vbp vbp vbias vbias sky130_fd_pr__pfet_01v8 w=60 l=0.3 ad=17.4 as=17.4 pd=120.58 ps=120.58   ; cell tail size
Vbias vbias 0 {vdd}
Itail vbp vss 126u
Cw_vbp vbp vss 30f

* ---------------------------------------------------------------
* Start gate, PFD, pump and loop capacitor
* ---------------------------------------------------------------
Xgate ref fb startb_d vss ref_g fb_g pfd_rst up_hold vdd vss start_gate
Xpfd  ref_g fb_g pfd_rst up_hold up upb dn dnb vdd vss pfd
Xpump up upb dn dnb vbp setupb_d soft vtop vctrl vdd vss charge_pump
Xcap  vctrl cap2 cap1 cap0 vtop vdd vss loop_cap
Cw_ref_g   ref_g   vss 5f
Cw_fb_g    fb_g    vss 5f
Cw_up      up      vss 5f
Cw_upb     upb     vss 5f
Cw_dn      dn      vss 5f
Cw_dnb     dnb     vss 5f
Cw_pfd_rst pfd_rst vss 5f
Cw_up_hold up_hold vss 5f
Cw_vctrl   vctrl   vss 150f

.options method=trap
.control
set num_threads=1
set psu = _ps
set mvu = _mv
op
let vdd_op = v(vdd)
setplot const
let failures = 0
let vdd_v = op1.vdd_op
let vh = vdd_v/2
let dline = 0
let per = 0
let trel = 0
let tfb1 = 0
let tref1 = 0
let lost = 0
let first_down = 0
let cases = 0
let toff = 0
let tres = 0

* ---------------------------------------------------------------
* Line delay at this corner, ref to fb at the start gate's pins
* ---------------------------------------------------------------
alterparam period = 2.5n
alterparam t_rel = 1n
reset
tran 5p 8n 0 10p
let dd = -1
meas tran dd trig v(ref) val=$&vh rise=2 targ v(fb) val=$&vh rise=2
if dd = -1
  echo "line delay not measured"
  quit 1
end
let const.dline = dd
let dline_ps = dd*1e12
echo line_delay$psu = $&dline_ps

* ---------------------------------------------------------------
* Margin sweep, then the two preset cases
* ---------------------------------------------------------------
foreach ri 1 2 3 4 5 6
  if $ri = 1
    set run = m50
    let const.per = dline + 50e-12
  end
  if $ri = 2
    set run = m100
    let const.per = dline + 100e-12
  end
  if $ri = 3
    set run = m200
    let const.per = dline + 200e-12
  end
  if $ri = 4
    set run = m400
    let const.per = dline + 400e-12
  end
  if $ri = 5
    set run = preset_up
    let const.per = dline + 200e-12
  end
  if $ri = 6
    set run = preset_dn
    let const.per = dline + 200e-12
  end
  alterparam period = $&per

  * clock gating and release time of this run
  if $ri > 4
    let const.toff = 6*per + 0.3e-9
    let const.tres = toff + 512e-9
    let const.trel = tres + 8*per + 0.37e-9
    alterparam pre_start = 1
    alterparam t_pre = 1n
    alterparam t_off = $&tres
    let tres2 = tres + 1e-9
    alterparam t_res = $&tres2
    if $ri = 5
      * one fb edge releases the hold, then reference edges only
      let lon = per + 0.3e-9
      let loff = 2*per + 0.3e-9
      alterparam ref_on = 0
      alterparam ref_off = $&toff
      alterparam line_on = $&lon
      alterparam line_off = $&loff
    else
      alterparam ref_on = 0
      alterparam ref_off = 0
      alterparam line_on = 0
      alterparam line_off = $&toff
    end
  else
    let const.trel = 20.37e-9
    alterparam pre_start = 0
    alterparam t_off = 0
    alterparam t_res = 0
    alterparam ref_on = 0
    alterparam ref_off = 0
    alterparam line_on = 0
    alterparam line_off = 0
  end
  alterparam t_rel = $&trel
  let tstop = trel + 8*per
  reset
  tran 5p $&tstop 0 10p

  * state left in the PFD before startb fell, preset cases only
  if $ri > 4
    let tchk = tres - 1e-9
    let upst = -1
    let dnst = -1
    meas tran upst find v(up) at=$&tchk
    meas tran dnst find v(dn) at=$&tchk
    echo "$run state after 512 ns without edges: up $&upst V, dn $&dnst V"
  end

  * edges after release
  let t_fb1 = -1
  let t_dnr = -1
  let t_dnf = -1
  let t_upr = -1
  meas tran t_fb1 when v(fb)=$&vh rise=1 td=$&trel
  meas tran t_dnr when v(dn)=$&vh rise=1 td=$&trel
  meas tran t_dnf when v(dn)=$&vh fall=1 td=$&trel
  meas tran t_upr when v(up)=$&vh rise=1 td=$&trel
  if t_fb1 = -1 or t_dnr = -1 or t_dnf = -1 or t_upr = -1
    echo "$run: a pulse after release was not found"
    let const.failures = failures + 1
  end
  let const.tfb1 = t_fb1
  let t_ref1 = -1
  meas tran t_ref1 when v(ref)=$&vh rise=1 td=$&tfb1
  if t_ref1 = -1
    echo "$run: no reference edge after the first fb"
    let const.failures = failures + 1
  end
  let const.tref1 = t_ref1

  * first pulse must be DOWN, started by fb and ended by the next ref
  let margin = (t_ref1 - t_fb1)*1e12
  let down_w = (t_upr - t_dnr)*1e12
  let dn_w = (t_dnf - t_dnr)*1e12
  let end_after_ref = (t_dnf - t_ref1)*1e12
  if t_dnr < t_upr and t_dnr > t_fb1 and end_after_ref > 0 and end_after_ref < 0.5*per*1e12
    let const.first_down = 1
  else
    let const.first_down = 0
    echo "$run: first pulse is not a DOWN pulse ended by the next reference edge"
    let const.failures = failures + 1
  end

  * every reference edge after the first fb must give an UP pulse
  let const.lost = 0
  foreach k 1 2 3 4
    let tr_k = -1
    let tu_k = -1
    meas tran tr_k when v(ref)=$&vh rise=$k td=$&tfb1
    meas tran tu_k when v(up)=$&vh rise=$k td=$&trel
    if tr_k = -1 or tu_k = -1
      let const.lost = lost + 1
    else
      if tu_k - tr_k > 0.4*per or tu_k < tr_k
        let const.lost = lost + 1
      end
    end
  end
  if lost > 0
    echo "$run: reference edges lost"
    let const.failures = failures + 1
  end

  let vend = v(vctrl)[length(v(vctrl)) - 1]*1e3
  echo margin_$run$psu = $&margin
  echo first_down_width_$run$psu = $&down_w
  echo dn_pulse_$run$psu = $&dn_w
  echo dn_end_after_ref_$run$psu = $&end_after_ref
  echo first_is_down_$run = $&first_down
  echo ref_edges_lost_$run = $&lost
  echo vctrl_end_$run$mvu = $&vend
  let const.cases = cases + 1
end

echo cases_run = $&cases
if failures > 0
  echo "first_down bench failed"
  quit 1
end
.endc
.end
