Colvane characterisation: window and spine guard flip points
* ---------------------------------------------------------------
* edge.sp   Edge detector with its receivers and real loads
* ---------------------------------------------------------------
.include "@HEADER@"
.include "@NETLIST@"
.include "@CIRCUITS@/replica_bias.sp"

.csparam vdd_cs = {vdd}

Vdd vdd 0 {vdd}

* ---------------------------------------------------------------
* Reference pin at 500 MHz: 100 ohm, 100 ps edges
* ---------------------------------------------------------------
* The pin pulses once to set arm on its falling edge; the window then
* opens on the ref_in crossing at 1.15 ns and closes one 500 MHz period
* later, at 3.15 ns. In the macro the ref receiver shares the pin.
Vref    ref_source 0 pwl(0 0 0.1n 0 0.2n {vdd} 0.6n {vdd} 0.7n 0 1.1n 0 1.2n {vdd} 2.1n {vdd} 2.2n 0
+ 3.1n 0 3.2n {vdd} 4.1n {vdd} 4.2n 0)
Rref    ref_source ref_in 100
Xaux    ref_in ref_aux vdd 0 in_buffer
Xref    ref_in ref vdd 0 in_buffer
Xrefdum ref vdd ref_dummy_y vdd 0 edge_detect_nandin
Xrefli  ref ref_line_p ref_line_n vdd 0 line_input

* ---------------------------------------------------------------
* Latch clocks
* ---------------------------------------------------------------
* Tap @FLIP_TAP@'s latch is clocked by its own converter, whose inputs swing
* between 0 and vtop like a line tap. The latches before it, which only
* have to be set in sequence, get one edge each from sources 150 ps
* apart; the latches after it stay clear. The converter and the spine
* driver get one edge each, in the cycle that closes the window.
@PHASES@
Vtp     tp_source 0 pwl(0 0 1 0)
Vtn     tn_source 0 pwl(0 @VTOP@ 1 @VTOP@)
Rtp     tp_source tp 8k
Rtn     tn_source tn 8k
Ctp     tp 0 15f
Ctn     tn 0 15f
* The converter's tail takes vbp from a replica bias held at vtop.
Vctrl   vctrl 0 @VTOP@
Xbias   vctrl vbp vtop vdd 0 replica_bias
Xconv   tp tn mux@FLIP_TAP@ lat@FLIP_TAP@ vbp vdd 0 tap_convert
Xleg    mux@FLIP_TAP@ 0 leg_out vdd 0 tap_mux_leg
* the leg's enable register, clocked by the same tap
Xclk    mux@FLIP_TAP@ clk_load vdd 0 tap_mux_inv

* ---------------------------------------------------------------
* Spine that the edge detector sees, 200 fF as a pi
* ---------------------------------------------------------------
Vspine  spine_source 0 pwl(0 0 1 0)
Rspine  spine_source spine_in 100
Xspine_drv  spine_in spine_out vdd 0 out_buffer
Cspine_near spine_out 0 100f
Rspine_pi   spine_out spine_fb 100
Cspine_far  spine_fb 0 100f
Xfb         spine_fb fb vdd 0 in_buffer

* ---------------------------------------------------------------
* Receiver loads as in the macro
* ---------------------------------------------------------------
Vstartb  startb_source 0 0
Rstartb  startb_source startb 100
Xgate    ref fb startb 0 ref_g fb_g pfd_rst up_hold vdd 0 start_gate
Xfbdum   fb fb_dummy_p fb_dummy_n vdd 0 line_input
Xauxdum  ref_aux aux_dummy_p aux_dummy_n vdd 0 line_input
Xauxgate ref_aux 0 0 0 aux_dummy_ref_g aux_dummy_fb_g aux_dummy_rst aux_dummy_hold vdd 0 start_gate
Xdiv     ref_aux clk_div8 vdd 0 div8

* ---------------------------------------------------------------
* Edge detector, logic drives and synchroniser pins
* ---------------------------------------------------------------
Varm   arm_source 0 pwl(0 0 0.05n 0 0.15n {vdd})
Rarm   arm_source arm 100
@SELECT@
Xedge  lat1 lat2 lat3 lat4 lat5 lat6 lat7 lat8 lat9 lat10 ref_aux fb arm
+ sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10
+ d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d_verify d_audit vdd 0 edge_detect
Cpin_d1 d1 0 5f
Cpin_d2 d2 0 5f
Cpin_d3 d3 0 5f
Cpin_d4 d4 0 5f
Cpin_d5 d5 0 5f
Cpin_d6 d6 0 5f
Cpin_d7 d7 0 5f
Cpin_d8 d8 0 5f
Cpin_d9 d9 0 5f
Cpin_d10 d10 0 5f
Cpin_d_verify d_verify 0 5f
Cpin_d_audit d_audit 0 5f
Cpin_clk_div8 clk_div8 0 5f

* macro wire estimates
@WIRES ref fb ref_aux mux@FLIP_TAP@ lat1 lat2 lat3 lat4 lat5 lat6 lat7 lat8 lat9 lat10 ref_g fb_g pfd_rst up_hold startb arm sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d_verify d_audit clk_div8@

* Operating points go straight to gmin stepping, with gmin at 0.1 nS, far
* below every current measured: the default search took several seconds
* an operating point at ff_n40C_1v89 on the bias and edge decks.
.options method=trap klu gmin=1e-10 noopiter

.control
set num_threads=1
set noaskquit

* persistent values live in the const plot
let vsup = $&vdd_cs
let half = vsup / 2
let bad = 0
let per = 2e-9
let t_open = 1.15e-9
let t_close = 3.15e-9
let t_read = 4.4e-9
let runs = @RUNS@
let tap_k = @FLIP_TAP@
let n = 0
let m = 0
let tap_delay = 0
let spine_delay = 0
let tap_probe = 0
let spine_probe = 0
let est = vector(3) * 0
let lo = vector(3) * 0
let hi = vector(3) * 0
let lo_known = vector(3) * 0
let lead = vector(3) * 0
let won = vector(3) * 0
let target = vector(3) * 0
let probe_lead = vector(3) * 0
let phase = vector(11) * 0
let active = vector(3) * 0
let down = vector(3) * 0
let hi_far = vector(3) * 0 + 1
let finished = vector(3) * 0

* ---------------------------------------------------------------
* Runs
* ---------------------------------------------------------------
* Run 0 puts tap k's converter input about 0.75 ns and the spine about
* 0.6 ns ahead of the closing ref_in crossing, so every latch wins its
* arbiter. The flip-flop outputs that race in each arbiter then give a
* first estimate of each flip point: the lead less the winner's margin.
* The runs after it search the latch clock's flip point in every run,
* and t_gv in runs 1 to 3 and t_ga in runs 4 to 6, since the taps and
* the spine move apart. A search tries 2.4 ps below its estimate and,
* while it keeps winning, 7.2, 16.8 and 36 ps below. Once it has lost
* it tries 4.8 ps above the loss while the winning end is the probe's,
* and halves the bracket after that, down to 2.5 ps; a finished search
* puts its edge 20 ps on the winning side. An arbiter output still
* between 20 and 80 % of the supply at the read time sits at its
* balance point, which is then taken as the flip point to 1 ps. The
* bracket must end within 5 ps.
while n lt runs

  * place the pins
  if n eq 0
    let tap_delay = t_close - 0.75e-9 - 75e-12 - per
    let spine_delay = t_close - 0.6e-9 - 100e-12 - 50e-12 - per
    let tap_probe = tap_delay
    let spine_probe = spine_delay
  else
    * searches in this run: the latch clock always, t_gv in runs 1 to 3,
    * t_ga in runs 4 to 6
    let active[0] = 1
    let active[1] = n le 3
    let active[2] = n gt 3
    let m = 0
    while m lt 3
      if active[m] gt 0
        if finished[m] gt 0
          let target[m] = hi[m] + 20e-12
        else
          if lo_known[m] lt 1
            let target[m] = est[m] - 2.4e-12 - down[m]
          else
            if hi_far[m] gt 0
              let target[m] = lo[m] + 4.8e-12
            else
              let target[m] = (lo[m] + hi[m]) / 2
            end
          end
        end
      end
      let m = m + 1
    end
    let tap_delay = tap_probe + probe_lead[0] - target[0]
    if n le 3
      let spine_delay = spine_probe + probe_lead[1] - target[1]
    else
      let spine_delay = spine_probe + probe_lead[2] - target[2]
    end
  end
  if tap_delay lt 0 or spine_delay lt 0 or tap_delay gt 1.2 * per or spine_delay gt 1.2 * per
    echo "error: a source delay falls outside its range in run $&n"
    let bad = 1
  end

  * latch clocks before tap k's: the last one 450 ps ahead of the
  * converter's input crossing in the cycle that closes the window
  let phase[0] = tap_delay + 75e-12 + per
  foreach i @EARLY_TAPS@
    let phase[$i] = phase[0] - 300e-12 - (tap_k - $i) * 150e-12 - 40e-12
  end
  if phase[1] lt t_open + 0.3e-9
    echo "error: tap 1's latch clock comes before the window opens in run $&n"
    let bad = 1
  end
  @ALTER_PHASES@
  let tap_on = tap_delay + per
  let tap_up = tap_on + 150e-12
  let spine_on = spine_delay + per
  let spine_up = spine_on + 100e-12
  alter @vtp[pwl] = [ 0 0 $&tap_on 0 $&tap_up @VTOP@ ]
  alter @vtn[pwl] = [ 0 @VTOP@ $&tap_on @VTOP@ $&tap_up 0 ]
  alter @vspine[pwl] = [ 0 0 $&spine_on 0 $&spine_up $&vsup ]
  tran 5p 4.5n 0 20p

  * crossings: closing ref_in edge, tap k's latch clock, spine
  let t_rc = -1
  let t_ro = -1
  let t_lat = -1
  let t_sp = -1
  meas tran t_ro when v(ref_in)=$&half rise=2
  meas tran t_rc when v(ref_in)=$&half rise=3
  let t_near = t_rc - 0.8e-9
  meas tran t_lat when v(lat@FLIP_TAP@)=$&half rise=1 td=$&t_near
  meas tran t_sp when v(spine_fb)=$&half rise=1 td=$&t_near
  let ok = 1
  if t_ro lt 0 or t_rc le t_ro or t_lat le t_near or t_sp le t_near
    let ok = 0
  end

  * arbiter races and decisions
  let q_tap = -1
  let q_closed = -1
  let q_close_s = -1
  let q_v = -1
  let q_a = -1
  meas tran q_tap when v(xedge.tap@FLIP_TAP@)=$&half rise=1 td=$&t_ro
  meas tran q_closed when v(xedge.closed)=$&half rise=1 td=$&t_ro
  meas tran q_close_s when v(xedge.close_s)=$&half rise=1 td=$&t_ro
  meas tran q_v when v(xedge.spine_v)=$&half rise=1 td=$&t_ro
  meas tran q_a when v(xedge.spine_a)=$&half rise=1 td=$&t_ro
  let dec_k = 0
  let dec_v = 0
  let dec_a = 0
  let dec_3 = 0
  meas tran dec_k find v(d@FLIP_TAP@) at=$&t_read
  meas tran dec_v find v(d_verify) at=$&t_read
  meas tran dec_a find v(d_audit) at=$&t_read
  meas tran dec_3 find v(d3) at=$&t_read
  if q_closed le t_ro or q_close_s le t_ro
    let ok = 0
  end

  let lead_lat = t_rc - t_lat
  let lead_spine = t_rc - t_sp
  let r_tap = (dec_k gt 0.8 * vsup) + 0.5 * (dec_k ge 0.2 * vsup and dec_k le 0.8 * vsup)
  let r_v = (dec_v gt 0.8 * vsup) + 0.5 * (dec_v ge 0.2 * vsup and dec_v le 0.8 * vsup)
  let r_a = (dec_a gt 0.8 * vsup) + 0.5 * (dec_a ge 0.2 * vsup and dec_a le 0.8 * vsup)
  let r_3 = dec_3 gt 0.8 * vsup
  let lead_lat_ps = lead_lat * 1e12
  let lead_spine_ps = lead_spine * 1e12
  echo "edge_run_$&n = latch clock lead $&lead_lat_ps ps d_k $&r_tap, spine lead $&lead_spine_ps ps d_verify $&r_v d_audit $&r_a, d3 $&r_3"
  set run_plot = $curplot
  setplot const
  let ok = {$run_plot}.ok
  if ok lt 1
    echo "error: a crossing is missing in run $&n"
    let bad = 1
  end
  let r_3 = {$run_plot}.r_3
  if r_3 lt 1
    echo "error: tap 3 was not captured in run $&n"
    let bad = 1
  end
  let lead[0] = {$run_plot}.lead_lat
  let lead[1] = {$run_plot}.lead_spine
  let lead[2] = {$run_plot}.lead_spine
  let won[0] = {$run_plot}.r_tap
  let won[1] = {$run_plot}.r_v
  let won[2] = {$run_plot}.r_a

  if n eq 0
    if won[0] lt 1 or won[1] lt 1 or won[2] lt 1
      echo "error: the probe run did not capture tap k and both spine latches cleanly"
      let bad = 1
    end
    let est[0] = lead[0] - ({$run_plot}.q_closed - {$run_plot}.q_tap)
    let est[1] = lead[1] - ({$run_plot}.q_close_s - {$run_plot}.q_v)
    let est[2] = lead[2] - ({$run_plot}.q_close_s - {$run_plot}.q_a)
    let probe_lead[0] = lead[0]
    let probe_lead[1] = lead[1]
    let probe_lead[2] = lead[2]
    let hi[0] = lead[0]
    let hi[1] = lead[1]
    let hi[2] = lead[2]
    let e0 = est[0] * 1e12
    let e1 = est[1] * 1e12
    let e2 = est[2] * 1e12
    echo "estimates: t_lat $&e0 ps, t_gv $&e1 ps, t_ga $&e2 ps"
    let spine_drive_ps = ({$run_plot}.t_sp - spine_delay - per - 50e-12) * 1e12
    echo "spine_drive_ps = $&spine_drive_ps"
  else
    let m = 0
    while m lt 3
      if active[m] gt 0 and finished[m] lt 1
        if won[m] eq 1
          if lead[m] lt hi[m]
            let hi[m] = lead[m]
            let hi_far[m] = 0
          end
          if lo_known[m] lt 1
            let down[m] = 2 * down[m] + 4.8e-12
          end
        end
        if won[m] eq 0
          if lo_known[m] lt 1 or lead[m] gt lo[m]
            let lo[m] = lead[m]
          end
          let lo_known[m] = 1
        end
        if won[m] eq 0.5
          let lo[m] = lead[m] - 0.5e-12
          let hi[m] = lead[m] + 0.5e-12
          let lo_known[m] = 1
          let hi_far[m] = 0
        end
        if lo_known[m] gt 0 and hi[m] - lo[m] le 2.5e-12
          let finished[m] = 1
        end
      end
      let m = m + 1
    end
  end
  destroy $run_plot
  let n = n + 1
end

* ---------------------------------------------------------------
* Flip points
* ---------------------------------------------------------------
let m = 0
while m lt 3
  if lo_known[m] lt 1 or hi[m] - lo[m] gt 5e-12
    echo "error: flip point $&m not bracketed within 5 ps"
    let bad = 1
  end
  let m = m + 1
end
let t_lat_flip_ps = (lo[0] + hi[0]) / 2 * 1e12
let t_gv_ps = (lo[1] + hi[1]) / 2 * 1e12
let t_ga_ps = (lo[2] + hi[2]) / 2 * 1e12
let gap_lat_ps = (hi[0] - lo[0]) * 1e12
let gap_gv_ps = (hi[1] - lo[1]) * 1e12
let gap_ga_ps = (hi[2] - lo[2]) * 1e12
echo "t_lat_flip_ps = $&t_lat_flip_ps"
echo "t_gv_ps = $&t_gv_ps"
echo "t_ga_ps = $&t_ga_ps"
echo "flip_gap_lat_ps = $&gap_lat_ps"
echo "flip_gap_gv_ps = $&gap_gv_ps"
echo "flip_gap_ga_ps = $&gap_ga_ps"

if bad gt 0
  echo "error: edge measures failed"
  quit 1
end
echo "edge deck done"
quit 0
.endc
.end
