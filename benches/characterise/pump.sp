Colvane characterisation: pump currents against vctrl
* ---------------------------------------------------------------
* pump.sp   Charge pump on held vctrl, bias from the line's replica
* ---------------------------------------------------------------
.include "@HEADER@"
.include "@NETLIST@"
.include "@CIRCUITS@/delay_line.sp"

.csparam vdd_cs = {vdd}
.param pump_edge = 40p

Vdd vdd 0 {vdd}

* ---------------------------------------------------------------
* vctrl, held by the bench in place of the loop capacitor
* ---------------------------------------------------------------
* Vsense carries the pump's output current. The line stands still and
* its replica bias sets vbp and vtop at each vctrl, as in the macro.
Vctrl  vctrl_src 0 1.2
Vsense vctrl_src vctrl 0
Vref    ref_source 0 0
Rref    ref_source ref_in 100
Xref    ref_in ref vdd 0 in_buffer
Xline   ref tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10
+ vctrl vbp vtop vdd 0 delay_line

* ---------------------------------------------------------------
* Pump, switches driven through the PFD's source impedance
* ---------------------------------------------------------------
* Windows: both on, then UP alone, each 1.4 ns and averaged over 0.5 ns
* from 0.8 ns after the switches move, when the switch nodes have
* settled to within about 1 % at a quarter current near the rail_lo trip.
* Both on, the replica node floats and holds its trim, so the net current
* gives I_dn at the trimmed bias; UP alone does not depend on the trim.
* DN alone is not used, because the idle UP current then charges the
* replica node and the trim moves I_dn within a few nanoseconds.
Vup    up_source  0 pwl(0 0 0.1n 0 {0.1n+pump_edge} {vdd} 1.5n {vdd} {1.5n+pump_edge} 0 1.6n 0 {1.6n+pump_edge} {vdd} 3.0n {vdd} {3.0n+pump_edge} 0)
Vupb   upb_source 0 pwl(0 {vdd} 0.1n {vdd} {0.1n+pump_edge} 0 1.5n 0 {1.5n+pump_edge} {vdd} 1.6n {vdd} {1.6n+pump_edge} 0 3.0n 0 {3.0n+pump_edge} {vdd})
Vdn    dn_source  0 pwl(0 0 0.1n 0 {0.1n+pump_edge} {vdd} 1.5n {vdd} {1.5n+pump_edge} 0)
Vdnb   dnb_source 0 pwl(0 {vdd} 0.1n {vdd} {0.1n+pump_edge} 0 1.5n 0 {1.5n+pump_edge} {vdd})
Rup    up_source  up  100
Rupb   upb_source upb 100
Rdn    dn_source  dn  100
Rdnb   dnb_source dnb 100
Vsetupb setupb_source 0 {vdd}
Rsetupb setupb_source setupb 100
Vsoft  soft_source 0 0
Rsoft  soft_source soft 100
Xpump  up upb dn dnb vbp setupb soft vtop vctrl vdd 0 charge_pump

* macro wire estimates
@WIRES ref vctrl vtop vbp up upb dn dnb setupb soft@

* Operating points go straight to gmin stepping, with gmin at 0.1 nS, far
* below every current measured: the default search took several seconds
* an operating point at ff_n40C_1v89 on the bias and edge decks.
.options method=trap klu gmin=1e-10 noopiter

.control
set num_threads=1
set noaskquit
let vsup = $&vdd_cs
let bad = 0
let j = 0
@GRID@

* ---------------------------------------------------------------
* Pump currents against vctrl, full and quarter current
* ---------------------------------------------------------------
* The grid runs from 200 mV in coarse steps to the rail_lo trip, then
* in steps of @PUMP_STEP_MV@ mV, and VDD - 50 mV last.
echo "pump_points = $&npump"
foreach sv 0 1
  let soft_v = $sv * vsup
  alter vsoft dc = $&soft_v
  let j = 0
  while j lt npump
    let vnow = pump_grid[j]
    alter vctrl dc = $&vnow
    tran 5p 3.0n 0 20p
    let i_both = 1
    let i_up_alone = 1
    meas tran i_both avg i(vsense) from=0.9n to=1.4n
    meas tran i_up_alone avg i(vsense) from=2.4n to=2.9n
    if i_both eq 1 or i_up_alone eq 1
      echo "error: pump measure failed at vctrl = $&vnow"
      let const.bad = 1
    end
    * the pump sources I_up into vctrl, so the bench sinks it
    let i_up = -i_up_alone * 1e6
    let i_dn = (-i_up_alone + i_both) * 1e6
    let v_mv = vnow * 1000
    echo "pump_vctrl_mv_$&j = $&v_mv"
    if $sv eq 0
      echo "i_up_ua_$&j = $&i_up"
      echo "i_dn_ua_$&j = $&i_dn"
    else
      echo "i_up_soft_ua_$&j = $&i_up"
      echo "i_dn_soft_ua_$&j = $&i_dn"
    end
    set run_plot = $curplot
    setplot const
    destroy $run_plot
    let j = j + 1
  end
end

if bad gt 0
  echo "error: pump measures failed"
  quit 1
end
echo "pump deck done"
quit 0
.endc
.end
