charge_pump testbench
* ---------------------------------------------------------------
* charge_pump.sp   Pump currents and match against vctrl
* ---------------------------------------------------------------
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include ../circuits/charge_pump.sp

.param vdd=1.8
.param vc=1.0
.param softv=0
.param edge=40p

* ---------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------
Vdd  vdd  0 {vdd}
Vbias vbias 0 {vdd}
Vss  vss  0 0
Vtop vtop 0 {vdd-0.35}

* ---------------------------------------------------------------
* Tail bias stand-in
* ---------------------------------------------------------------
* A diode-connected copy of the cells' PMOS tail (60/0.3) carrying its
* 126 uA at vtop stands in for the replica bias.
Xtail vbp vbp vbias vbias sky130_fd_pr__pfet_01v8 w=60 l=0.3 ad=17.4 as=17.4 pd=120.58 ps=120.58   ; cell tail size
Itail vbp vss 126u
Cw_vbp vbp vss 30f

* ---------------------------------------------------------------
* Switch drive
* ---------------------------------------------------------------
* Both on from 2 to 3 ns (the net current is I_up - I_dn), DN alone from
* 5 to 5.5 ns, UP alone from 8 to 8.5 ns, then both for 100 ps at 12 ns
* like a reset overlap in lock.
Vdn_s  dn_s  0 pwl(0 0 2n 0 {2n+edge} {vdd} 3n {vdd} {3n+edge} 0 5n 0 {5n+edge} {vdd} 5.5n {vdd} {5.5n+edge} 0 12n 0 {12n+edge} {vdd} 12.1n {vdd} {12.1n+edge} 0)
Vdnb_s dnb_s 0 pwl(0 {vdd} 2n {vdd} {2n+edge} 0 3n 0 {3n+edge} {vdd} 5n {vdd} {5n+edge} 0 5.5n 0 {5.5n+edge} {vdd} 12n {vdd} {12n+edge} 0 12.1n 0 {12.1n+edge} {vdd})
Vup_s  up_s  0 pwl(0 0 2n 0 {2n+edge} {vdd} 3n {vdd} {3n+edge} 0 8n 0 {8n+edge} {vdd} 8.5n {vdd} {8.5n+edge} 0 12n 0 {12n+edge} {vdd} 12.1n {vdd} {12.1n+edge} 0)
Vupb_s upb_s 0 pwl(0 {vdd} 2n {vdd} {2n+edge} 0 3n 0 {3n+edge} {vdd} 8n {vdd} {8n+edge} 0 8.5n 0 {8.5n+edge} {vdd} 12n {vdd} {12n+edge} 0 12.1n 0 {12.1n+edge} {vdd})
Rup  up_s  up  100
Rupb upb_s upb 100
Rdn  dn_s  dn  100
Rdnb dnb_s dnb 100
Cw_up  up  vss 5f
Cw_upb upb vss 5f
Cw_dn  dn  vss 5f
Cw_dnb dnb vss 5f

Vsetupb setupb 0 {vdd}
Vsoft   soft   0 {softv*vdd}

* ---------------------------------------------------------------
* Pump under test, vctrl held by a source
* ---------------------------------------------------------------
Xdut up upb dn dnb vbp setupb soft vtop vctrl vdd vss charge_pump
Cw_vctrl vctrl vss 30f
Vmeas vctrl vctrl_src 0
Vctrl vctrl_src 0 {vc}

.options method=trap
.control
set num_threads=1
set pct = _pct
set ua = _ua
set mw = _mw
set psu = _ps
op
let vdd_op = v(vdd)
setplot const
let failures = 0
let vdd_v = op1.vdd_op
let vtop_v = vdd_v - 0.35
let vlow = 0.7
let vstop = vdd_v - 0.05 - 1e-3
let npts = floor((vdd_v - 0.05 - 0.5)/0.05 + 1e-3) + 1
let idx = 0
let vcv = 0
let worst_mid = 0
let worst_all = 0
let mism_low = 0
let mism_top = 0
let iup_low = 0
let idn_low = 0
let iup_top = 0
let idn_top = 0
let iup_rail = 0
let idn_rail = 0
let pwr = 0
let ov_low = 0
let ov_top = 0

* full current, then quarter current
foreach sv 0 1
  alterparam softv = $sv
  let const.worst_mid = 0
  let const.worst_all = 0
  let const.idx = 0
  while idx < npts + 1
    if idx < npts
      let const.vcv = vdd_v - 0.05 - 0.05*idx
    else
      let const.vcv = vlow
    end
    alterparam vc = $&vcv
    reset
    tran 2p 14n 0 5p

    * measures, preset so a failure is seen
    let idiff = 1
    let iup = -1
    let idn = 1
    let ivdd = 1
    let qov = 1
    meas tran idiff avg i(Vmeas) from=2.3n to=2.9n
    meas tran idn   avg i(Vmeas) from=5.2n to=5.45n
    meas tran iup   avg i(Vmeas) from=8.2n to=8.45n
    meas tran ivdd  avg i(Vdd)   from=1n to=2n
    meas tran qov   integ i(Vmeas) from=11.9n to=13.5n
    if idiff = 1 or iup = -1 or idn = 1 or ivdd = 1 or qov = 1
      echo "measure failed at vctrl = $&vcv soft = $sv"
      let const.failures = failures + 1
    end

    * I_dn from the both-on difference
    let i_dn = iup - idiff
    let mism = idiff/((iup + i_dn)/2)*100
    let iup_ua = iup*1e6
    let idn_ua = i_dn*1e6
    let idn_alone_ua = -idn*1e6
    let overlap_ps = qov/((iup + i_dn)/2)*1e12
    echo "vctrl $&vcv soft $sv  up $&iup_ua uA  dn $&idn_ua uA  dn alone $&idn_alone_ua uA  mismatch $&mism %  overlap offset $&overlap_ps ps"
    if vcv > vlow - 1e-3 and vcv < vtop_v + 1e-3
      let const.worst_mid = max(worst_mid, abs(mism))
    end
    let const.worst_all = max(worst_all, abs(mism))
    if abs(vcv - vlow) < 1e-3
      let const.mism_low = mism
      let const.iup_low = iup_ua
      let const.idn_low = idn_ua
      let const.ov_low = overlap_ps
    end
    if abs(vcv - vtop_v) < 1e-3
      let const.mism_top = mism
      let const.iup_top = iup_ua
      let const.idn_top = idn_ua
      let const.pwr = -ivdd*vdd_v*1e3
      let const.ov_top = overlap_ps
    end
    if idx = 0
      let const.iup_rail = iup_ua
      let const.idn_rail = idn_ua
    end
    let const.idx = idx + 1
  end

  if $sv = 0
    set tag = full
  else
    set tag = quarter
  end
  echo mismatch_low_$tag$pct = $&mism_low
  echo mismatch_vtop_$tag$pct = $&mism_top
  echo mismatch_worst_$tag$pct = $&worst_mid
  echo mismatch_to_rail_$tag$pct = $&worst_all
  echo i_up_low_$tag$ua = $&iup_low
  echo i_dn_low_$tag$ua = $&idn_low
  echo i_up_vtop_$tag$ua = $&iup_top
  echo i_dn_vtop_$tag$ua = $&idn_top
  echo i_up_rail_$tag$ua = $&iup_rail
  echo i_dn_rail_$tag$ua = $&idn_rail
  echo power_idle_$tag$mw = $&pwr
  echo overlap_offset_low_$tag$psu = $&ov_low
  echo overlap_offset_vtop_$tag$psu = $&ov_top
end

if failures > 0
  echo "charge_pump bench failed"
  quit 1
end
.endc
.end
