pfd testbench
* ---------------------------------------------------------------
* pfd.sp   Pulse widths, reset pulse, output skew and reset
* ---------------------------------------------------------------
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include ../circuits/in_buffer.sp
.include ../circuits/start_gate.sp
.include ../circuits/pfd.sp
.include ../circuits/charge_pump.sp

.param vdd=1.8
.param period=2n
.param edge=100p
.param fb_lag=300p
.param t_rel=8.37n

* ---------------------------------------------------------------
* Supplies, clocks and startb
* ---------------------------------------------------------------
Vdd  vdd  0 {vdd}
Vss  vss  0 0
Vtop vtop 0 {vdd-0.35}
Vref ref_s 0 pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
Vfb  fb_s  0 pulse(0 {vdd} {1n+fb_lag} {edge} {edge} {period/2-edge} {period})
Rref ref_s ref_pin 100
Rfb  fb_s  fb_pin  100
Vstartb startb_s 0 pwl(0 0 {t_rel} 0 {t_rel+50p} {vdd})
Rstartb startb_s startb 1k
Cstartb startb vss 10f
Vsoft soft 0 0

Xref_buf ref_pin ref vdd vss in_buffer
Xfb_buf  fb_pin  fb  vdd vss in_buffer
Cw_ref ref vss 15f
Cw_fb  fb  vss 15f
Xgate ref fb startb vss ref_g fb_g pfd_rst up_hold vdd vss start_gate
Cw_ref_g   ref_g   vss 5f
Cw_fb_g    fb_g    vss 5f
Cw_pfd_rst pfd_rst vss 5f
Cw_up_hold up_hold vss 5f

* ---------------------------------------------------------------
* PFD under test, loaded by the pump
* ---------------------------------------------------------------
Xdut ref_g fb_g pfd_rst up_hold up upb dn dnb vdd vss pfd
Xpump up upb dn dnb vbp vdd soft vtop vctrl vdd vss charge_pump
Cw_up  up  vss 5f
Cw_upb upb vss 5f
Cw_dn  dn  vss 5f
Cw_dnb dnb vss 5f
Vctrl vctrl 0 1.1
Xtail vbp vbp vbias vbias sky130_fd_pr__pfet_01v8 w=60 l=0.3 ad=17.4 as=17.4 pd=120.58 ps=120.58   ; cell tail size, bias stand-in
Vbias vbias 0 {vdd}
Itail vbp vss 126u

.options method=trap
.control
set num_threads=1
set psu = _ps
op
let vdd_op = v(vdd)
setplot const
let failures = 0
let vdd_v = op1.vdd_op
let vh = vdd_v/2
let lagv = 0
let treset = 0

* fb late by 300 and 20 ps, aligned, early by 20 and 300 ps
foreach case 1 2 3 4 5
  if $case = 1
    let const.lagv = 300e-12
    set tag = late300
  end
  if $case = 2
    let const.lagv = 20e-12
    set tag = late20
  end
  if $case = 3
    let const.lagv = 0
    set tag = aligned
  end
  if $case = 4
    let const.lagv = -20e-12
    set tag = early20
  end
  if $case = 5
    let const.lagv = -300e-12
    set tag = early300
  end
  alterparam fb_lag = $&lagv
  reset
  tran 2p 20n 0 5p

  let upw = -1
  let dnw = -1
  let rsw = -1
  let sku = -1
  let skd = -1
  let pre = -1
  meas tran upw trig v(up) val=$&vh rise=4 targ v(up) val=$&vh fall=4
  meas tran dnw trig v(dn) val=$&vh rise=4 targ v(dn) val=$&vh fall=4
  let trr = -1
  let trf = -1
  meas tran trr when v(xdut.reset)=$&vh rise=1 td=14n
  let const.treset = trr
  meas tran trf when v(xdut.reset)=$&vh fall=1 td=$&treset
  let rsw = trf - trr
  if trr = -1 or trf = -1
    let rsw = -1
  end
  meas tran sku trig v(up) val=$&vh rise=4 targ v(upb) val=$&vh fall=4
  meas tran skd trig v(dn) val=$&vh rise=4 targ v(dnb) val=$&vh fall=4
  meas tran pre max v(up) from=2n to=8n
  let predn = -1
  meas tran predn max v(dn) from=2n to=8n
  if upw = -1 or dnw = -1 or rsw = -1 or sku = -1 or skd = -1 or pre = -1 or predn = -1
    echo "pfd measure failed, case $tag"
    let const.failures = failures + 1
  end
  if pre > 0.2*vdd_v or predn > 0.2*vdd_v
    echo "pfd output while held in reset, case $tag"
    let const.failures = failures + 1
  end

  let up_ps = upw*1e12
  let dn_ps = dnw*1e12
  let net_ps = (upw - dnw)*1e12
  let rst_ps = rsw*1e12
  let sku_ps = sku*1e12
  let skd_ps = skd*1e12
  echo up_width_$tag$psu = $&up_ps
  echo dn_width_$tag$psu = $&dn_ps
  echo net_width_$tag$psu = $&net_ps
  echo reset_pulse_$tag$psu = $&rst_ps
  echo up_skew_$tag$psu = $&sku_ps
  echo dn_skew_$tag$psu = $&skd_ps
end

if failures > 0
  echo "pfd bench failed"
  quit 1
end
.endc
.end
