Colvane characterisation: PFD reset pulse with aligned inputs
* ---------------------------------------------------------------
* pfd.sp   Receivers, start gate, PFD and pump at 500 MHz
* ---------------------------------------------------------------
.include "@HEADER@"
.include "@NETLIST@"
.include "@CIRCUITS@/replica_bias.sp"

.csparam vdd_cs = {vdd}

Vdd vdd 0 {vdd}

* ---------------------------------------------------------------
* Pins: ref_in from 100 ohm, spine_fb from a spine driver
* ---------------------------------------------------------------
* The spine driver's source leads by the driver's delay from the edge
* deck, so the two pins cross together.
Vref     ref_source 0 pulse(0 {vdd} 0.45n 100p 100p 0.9n 2n)
Rref     ref_source ref_in 100
Vspine   spine_source 0 pulse(0 {vdd} @SPINE_DELAY@ 100p 100p 0.9n 2n)
Rspine   spine_source spine_in 100
Xspine_drv  spine_in spine_out vdd 0 out_buffer
Cspine_near spine_out 0 100f
Rspine_pi   spine_out spine_fb 100
Cspine_far  spine_fb 0 100f

Xref     ref_in ref vdd 0 in_buffer
Xaux     ref_in ref_aux vdd 0 in_buffer
Xfb      spine_fb fb vdd 0 in_buffer
Cw_aux   ref_aux 0 15f

* receiver loads as in the macro
Xline_in ref line_p line_n vdd 0 line_input
Xrefdum  ref vdd ref_dummy_y vdd 0 edge_detect_nandin
Xfbin    fb 0 fb_b vdd 0 edge_detect_nandin
Xfbdum   fb fb_dummy_p fb_dummy_n vdd 0 line_input

* ---------------------------------------------------------------
* Start gate released at 2.2 ns, PFD, pump at mid-range vctrl
* ---------------------------------------------------------------
Vstartb  startb_source 0 pwl(0 0 2.2n 0 2.3n {vdd})
Rstartb  startb_source startb 100
Xgate    ref fb startb 0 ref_g fb_g pfd_rst up_hold vdd 0 start_gate
Xpfd     ref_g fb_g pfd_rst up_hold up upb dn dnb vdd 0 pfd
Vsetupb  setupb_source 0 {vdd}
Rsetupb  setupb_source setupb 100
Vsoft    soft_source 0 0
Rsoft    soft_source soft 100
Vctrl    vctrl 0 @V_MID@
Xbias    vctrl vbp vtop vdd 0 replica_bias
Xpump    up upb dn dnb vbp setupb soft vtop vctrl vdd 0 charge_pump

* macro wire estimates
@WIRES ref fb vctrl vtop vbp ref_g fb_g pfd_rst up_hold up upb dn dnb startb setupb soft@

* Operating points go straight to gmin stepping, with gmin at 0.1 nS, far
* below every current measured: the default search took several seconds
* an operating point at ff_n40C_1v89 on the bias and edge decks.
.options method=trap klu gmin=1e-10 noopiter

.control
set num_threads=1
set noaskquit
let vsup = $&vdd_cs
let half = vsup / 2
let bad = 0

* ---------------------------------------------------------------
* Compares after release: overlap of UP and DN
* ---------------------------------------------------------------
* The first fb edge after release releases UP; the compares of the
* reference edges at 6.5 and 8.5 ns are measured.
tran 5p 9.6n 0 10p
let overlap = vector(2) * 0
let width_up = vector(2) * 0
let width_dn = vector(2) * 0
let skew = vector(2) * 0
let c = 0
foreach at 6.3n 8.3n
  let up_rise = -1
  let up_fall = -1
  let dn_rise = -1
  let dn_fall = -1
  let ref_x = -1
  let fb_x = -1
  meas tran ref_x when v(ref_in)=$&half rise=1 td=$at
  meas tran fb_x when v(spine_fb)=$&half rise=1 td=$at
  meas tran up_rise when v(up)=$&half rise=1 td=$at
  meas tran dn_rise when v(dn)=$&half rise=1 td=$at
  meas tran up_fall when v(up)=$&half fall=1 td=$&up_rise
  meas tran dn_fall when v(dn)=$&half fall=1 td=$&dn_rise
  if ref_x lt 0 or fb_x lt 0 or up_rise lt 0 or dn_rise lt 0 or up_fall le up_rise or dn_fall le dn_rise
    echo "error: a PFD edge is missing after $at"
    let bad = 1
  end
  let overlap[c] = (min(up_fall, dn_fall) - max(up_rise, dn_rise)) * 1e12
  let width_up[c] = (up_fall - up_rise) * 1e12
  let width_dn[c] = (dn_fall - dn_rise) * 1e12
  let skew[c] = (fb_x - ref_x) * 1e12
  let c = c + 1
end
let t_reset_ps = (overlap[0] + overlap[1]) / 2
let up_width_ps = (width_up[0] + width_up[1]) / 2
let dn_width_ps = (width_dn[0] + width_dn[1]) / 2
let pin_skew_ps = (skew[0] + skew[1]) / 2
let spread_ps = abs(overlap[0] - overlap[1])
echo "t_reset_ps = $&t_reset_ps"
echo "reset_up_width_ps = $&up_width_ps"
echo "reset_dn_width_ps = $&dn_width_ps"
echo "reset_pin_skew_ps = $&pin_skew_ps"
echo "reset_compare_spread_ps = $&spread_ps"
if t_reset_ps lt 1
  echo "error: no overlap of UP and DN"
  let bad = 1
end

if bad gt 0
  echo "error: pfd measures failed"
  quit 1
end
echo "pfd deck done"
quit 0
.endc
.end
