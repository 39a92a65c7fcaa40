Colvane characterisation: pump currents against vctrl
* ---------------------------------------------------------------
* pump.sp   Charge pump on held vctrl, bias from the line's replica
* ---------------------------------------------------------------
.include "@HEADER@"
.include "@NETLIST@"

.csparam vdd_cs = {vdd}
.param pump_edge = 40p
.param pump_trst = 250p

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
* Both on, the net current is I_up - I_dn, so it gives I_dn with UP alone.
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

* ---------------------------------------------------------------
* Second pump for the pulse charges, idle through the grid runs
* ---------------------------------------------------------------
* Bare UP and DN pulses of 50, 100 and 200 ps from 4 ns, then PFD cycles
* from 28 ns (both sides on for pump_trst) with a 100 ps UP pulse at
* 38 ns and a 100 ps DN pulse at 60 ns, each followed by five idle and
* five reference cycles. Its own vctrl source keeps its charge out of
* Vsense, and it adds only one tail copy's gate to vbp.
Vup2   up2_source 0 pwl(
+ 0 0  {4.5n} 0  {4.5n+pump_edge} {vdd}  {4.5n+50p} {vdd}
+ {4.5n+50p+pump_edge} 0  {8.5n} 0  {8.5n+pump_edge} {vdd}  {8.5n+100p} {vdd}
+ {8.5n+100p+pump_edge} 0  {12.5n} 0  {12.5n+pump_edge} {vdd}  {12.5n+200p} {vdd}
+ {12.5n+200p+pump_edge} 0  {28.5n} 0  {28.5n+pump_edge} {vdd}  {28.5n+pump_trst} {vdd}
+ {28.5n+pump_trst+pump_edge} 0  {30.5n} 0  {30.5n+pump_edge} {vdd}  {30.5n+pump_trst} {vdd}
+ {30.5n+pump_trst+pump_edge} 0  {32.5n} 0  {32.5n+pump_edge} {vdd}  {32.5n+pump_trst} {vdd}
+ {32.5n+pump_trst+pump_edge} 0  {34.5n} 0  {34.5n+pump_edge} {vdd}  {34.5n+pump_trst} {vdd}
+ {34.5n+pump_trst+pump_edge} 0  {36.5n} 0  {36.5n+pump_edge} {vdd}  {36.5n+pump_trst} {vdd}
+ {36.5n+pump_trst+pump_edge} 0  {38.5n} 0  {38.5n+pump_edge} {vdd}  {38.5n+(pump_trst+100p)} {vdd}
+ {38.5n+(pump_trst+100p)+pump_edge} 0  {40.5n} 0  {40.5n+pump_edge} {vdd}  {40.5n+pump_trst} {vdd}
+ {40.5n+pump_trst+pump_edge} 0  {42.5n} 0  {42.5n+pump_edge} {vdd}  {42.5n+pump_trst} {vdd}
+ {42.5n+pump_trst+pump_edge} 0  {44.5n} 0  {44.5n+pump_edge} {vdd}  {44.5n+pump_trst} {vdd}
+ {44.5n+pump_trst+pump_edge} 0  {46.5n} 0  {46.5n+pump_edge} {vdd}  {46.5n+pump_trst} {vdd}
+ {46.5n+pump_trst+pump_edge} 0  {48.5n} 0  {48.5n+pump_edge} {vdd}  {48.5n+pump_trst} {vdd}
+ {48.5n+pump_trst+pump_edge} 0  {50.5n} 0  {50.5n+pump_edge} {vdd}  {50.5n+pump_trst} {vdd}
+ {50.5n+pump_trst+pump_edge} 0  {52.5n} 0  {52.5n+pump_edge} {vdd}  {52.5n+pump_trst} {vdd}
+ {52.5n+pump_trst+pump_edge} 0  {54.5n} 0  {54.5n+pump_edge} {vdd}  {54.5n+pump_trst} {vdd}
+ {54.5n+pump_trst+pump_edge} 0  {56.5n} 0  {56.5n+pump_edge} {vdd}  {56.5n+pump_trst} {vdd}
+ {56.5n+pump_trst+pump_edge} 0  {58.5n} 0  {58.5n+pump_edge} {vdd}  {58.5n+pump_trst} {vdd}
+ {58.5n+pump_trst+pump_edge} 0  {(60.5n+100p)} 0  {(60.5n+100p)+pump_edge} {vdd}  {(60.5n+100p)+pump_trst} {vdd}
+ {(60.5n+100p)+pump_trst+pump_edge} 0  {62.5n} 0  {62.5n+pump_edge} {vdd}  {62.5n+pump_trst} {vdd}
+ {62.5n+pump_trst+pump_edge} 0  {64.5n} 0  {64.5n+pump_edge} {vdd}  {64.5n+pump_trst} {vdd}
+ {64.5n+pump_trst+pump_edge} 0  {66.5n} 0  {66.5n+pump_edge} {vdd}  {66.5n+pump_trst} {vdd}
+ {66.5n+pump_trst+pump_edge} 0  {68.5n} 0  {68.5n+pump_edge} {vdd}  {68.5n+pump_trst} {vdd}
+ {68.5n+pump_trst+pump_edge} 0  {70.5n} 0  {70.5n+pump_edge} {vdd}  {70.5n+pump_trst} {vdd}
+ {70.5n+pump_trst+pump_edge} 0  {72.5n} 0  {72.5n+pump_edge} {vdd}  {72.5n+pump_trst} {vdd}
+ {72.5n+pump_trst+pump_edge} 0  {74.5n} 0  {74.5n+pump_edge} {vdd}  {74.5n+pump_trst} {vdd}
+ {74.5n+pump_trst+pump_edge} 0  {76.5n} 0  {76.5n+pump_edge} {vdd}  {76.5n+pump_trst} {vdd}
+ {76.5n+pump_trst+pump_edge} 0  {78.5n} 0  {78.5n+pump_edge} {vdd}  {78.5n+pump_trst} {vdd}
+ {78.5n+pump_trst+pump_edge} 0  {80.5n} 0  {80.5n+pump_edge} {vdd}  {80.5n+pump_trst} {vdd}
+ {80.5n+pump_trst+pump_edge} 0
+ )
Vupb2  upb2_source 0 pwl(
+ 0 {vdd}  {4.5n} {vdd}  {4.5n+pump_edge} 0  {4.5n+50p} 0
+ {4.5n+50p+pump_edge} {vdd}  {8.5n} {vdd}  {8.5n+pump_edge} 0  {8.5n+100p} 0
+ {8.5n+100p+pump_edge} {vdd}  {12.5n} {vdd}  {12.5n+pump_edge} 0  {12.5n+200p} 0
+ {12.5n+200p+pump_edge} {vdd}  {28.5n} {vdd}  {28.5n+pump_edge} 0  {28.5n+pump_trst} 0
+ {28.5n+pump_trst+pump_edge} {vdd}  {30.5n} {vdd}  {30.5n+pump_edge} 0  {30.5n+pump_trst} 0
+ {30.5n+pump_trst+pump_edge} {vdd}  {32.5n} {vdd}  {32.5n+pump_edge} 0  {32.5n+pump_trst} 0
+ {32.5n+pump_trst+pump_edge} {vdd}  {34.5n} {vdd}  {34.5n+pump_edge} 0  {34.5n+pump_trst} 0
+ {34.5n+pump_trst+pump_edge} {vdd}  {36.5n} {vdd}  {36.5n+pump_edge} 0  {36.5n+pump_trst} 0
+ {36.5n+pump_trst+pump_edge} {vdd}  {38.5n} {vdd}  {38.5n+pump_edge} 0  {38.5n+(pump_trst+100p)} 0
+ {38.5n+(pump_trst+100p)+pump_edge} {vdd}  {40.5n} {vdd}  {40.5n+pump_edge} 0  {40.5n+pump_trst} 0
+ {40.5n+pump_trst+pump_edge} {vdd}  {42.5n} {vdd}  {42.5n+pump_edge} 0  {42.5n+pump_trst} 0
+ {42.5n+pump_trst+pump_edge} {vdd}  {44.5n} {vdd}  {44.5n+pump_edge} 0  {44.5n+pump_trst} 0
+ {44.5n+pump_trst+pump_edge} {vdd}  {46.5n} {vdd}  {46.5n+pump_edge} 0  {46.5n+pump_trst} 0
+ {46.5n+pump_trst+pump_edge} {vdd}  {48.5n} {vdd}  {48.5n+pump_edge} 0  {48.5n+pump_trst} 0
+ {48.5n+pump_trst+pump_edge} {vdd}  {50.5n} {vdd}  {50.5n+pump_edge} 0  {50.5n+pump_trst} 0
+ {50.5n+pump_trst+pump_edge} {vdd}  {52.5n} {vdd}  {52.5n+pump_edge} 0  {52.5n+pump_trst} 0
+ {52.5n+pump_trst+pump_edge} {vdd}  {54.5n} {vdd}  {54.5n+pump_edge} 0  {54.5n+pump_trst} 0
+ {54.5n+pump_trst+pump_edge} {vdd}  {56.5n} {vdd}  {56.5n+pump_edge} 0  {56.5n+pump_trst} 0
+ {56.5n+pump_trst+pump_edge} {vdd}  {58.5n} {vdd}  {58.5n+pump_edge} 0  {58.5n+pump_trst} 0
+ {58.5n+pump_trst+pump_edge} {vdd}  {(60.5n+100p)} {vdd}  {(60.5n+100p)+pump_edge} 0  {(60.5n+100p)+pump_trst} 0
+ {(60.5n+100p)+pump_trst+pump_edge} {vdd}  {62.5n} {vdd}  {62.5n+pump_edge} 0  {62.5n+pump_trst} 0
+ {62.5n+pump_trst+pump_edge} {vdd}  {64.5n} {vdd}  {64.5n+pump_edge} 0  {64.5n+pump_trst} 0
+ {64.5n+pump_trst+pump_edge} {vdd}  {66.5n} {vdd}  {66.5n+pump_edge} 0  {66.5n+pump_trst} 0
+ {66.5n+pump_trst+pump_edge} {vdd}  {68.5n} {vdd}  {68.5n+pump_edge} 0  {68.5n+pump_trst} 0
+ {68.5n+pump_trst+pump_edge} {vdd}  {70.5n} {vdd}  {70.5n+pump_edge} 0  {70.5n+pump_trst} 0
+ {70.5n+pump_trst+pump_edge} {vdd}  {72.5n} {vdd}  {72.5n+pump_edge} 0  {72.5n+pump_trst} 0
+ {72.5n+pump_trst+pump_edge} {vdd}  {74.5n} {vdd}  {74.5n+pump_edge} 0  {74.5n+pump_trst} 0
+ {74.5n+pump_trst+pump_edge} {vdd}  {76.5n} {vdd}  {76.5n+pump_edge} 0  {76.5n+pump_trst} 0
+ {76.5n+pump_trst+pump_edge} {vdd}  {78.5n} {vdd}  {78.5n+pump_edge} 0  {78.5n+pump_trst} 0
+ {78.5n+pump_trst+pump_edge} {vdd}  {80.5n} {vdd}  {80.5n+pump_edge} 0  {80.5n+pump_trst} 0
+ {80.5n+pump_trst+pump_edge} {vdd}
+ )
Vdn2   dn2_source 0 pwl(
+ 0 0  {16.5n} 0  {16.5n+pump_edge} {vdd}  {16.5n+50p} {vdd}
+ {16.5n+50p+pump_edge} 0  {20.5n} 0  {20.5n+pump_edge} {vdd}  {20.5n+100p} {vdd}
+ {20.5n+100p+pump_edge} 0  {24.5n} 0  {24.5n+pump_edge} {vdd}  {24.5n+200p} {vdd}
+ {24.5n+200p+pump_edge} 0  {28.5n} 0  {28.5n+pump_edge} {vdd}  {28.5n+pump_trst} {vdd}
+ {28.5n+pump_trst+pump_edge} 0  {30.5n} 0  {30.5n+pump_edge} {vdd}  {30.5n+pump_trst} {vdd}
+ {30.5n+pump_trst+pump_edge} 0  {32.5n} 0  {32.5n+pump_edge} {vdd}  {32.5n+pump_trst} {vdd}
+ {32.5n+pump_trst+pump_edge} 0  {34.5n} 0  {34.5n+pump_edge} {vdd}  {34.5n+pump_trst} {vdd}
+ {34.5n+pump_trst+pump_edge} 0  {36.5n} 0  {36.5n+pump_edge} {vdd}  {36.5n+pump_trst} {vdd}
+ {36.5n+pump_trst+pump_edge} 0  {(38.5n+100p)} 0  {(38.5n+100p)+pump_edge} {vdd}  {(38.5n+100p)+pump_trst} {vdd}
+ {(38.5n+100p)+pump_trst+pump_edge} 0  {40.5n} 0  {40.5n+pump_edge} {vdd}  {40.5n+pump_trst} {vdd}
+ {40.5n+pump_trst+pump_edge} 0  {42.5n} 0  {42.5n+pump_edge} {vdd}  {42.5n+pump_trst} {vdd}
+ {42.5n+pump_trst+pump_edge} 0  {44.5n} 0  {44.5n+pump_edge} {vdd}  {44.5n+pump_trst} {vdd}
+ {44.5n+pump_trst+pump_edge} 0  {46.5n} 0  {46.5n+pump_edge} {vdd}  {46.5n+pump_trst} {vdd}
+ {46.5n+pump_trst+pump_edge} 0  {48.5n} 0  {48.5n+pump_edge} {vdd}  {48.5n+pump_trst} {vdd}
+ {48.5n+pump_trst+pump_edge} 0  {50.5n} 0  {50.5n+pump_edge} {vdd}  {50.5n+pump_trst} {vdd}
+ {50.5n+pump_trst+pump_edge} 0  {52.5n} 0  {52.5n+pump_edge} {vdd}  {52.5n+pump_trst} {vdd}
+ {52.5n+pump_trst+pump_edge} 0  {54.5n} 0  {54.5n+pump_edge} {vdd}  {54.5n+pump_trst} {vdd}
+ {54.5n+pump_trst+pump_edge} 0  {56.5n} 0  {56.5n+pump_edge} {vdd}  {56.5n+pump_trst} {vdd}
+ {56.5n+pump_trst+pump_edge} 0  {58.5n} 0  {58.5n+pump_edge} {vdd}  {58.5n+pump_trst} {vdd}
+ {58.5n+pump_trst+pump_edge} 0  {60.5n} 0  {60.5n+pump_edge} {vdd}  {60.5n+(pump_trst+100p)} {vdd}
+ {60.5n+(pump_trst+100p)+pump_edge} 0  {62.5n} 0  {62.5n+pump_edge} {vdd}  {62.5n+pump_trst} {vdd}
+ {62.5n+pump_trst+pump_edge} 0  {64.5n} 0  {64.5n+pump_edge} {vdd}  {64.5n+pump_trst} {vdd}
+ {64.5n+pump_trst+pump_edge} 0  {66.5n} 0  {66.5n+pump_edge} {vdd}  {66.5n+pump_trst} {vdd}
+ {66.5n+pump_trst+pump_edge} 0  {68.5n} 0  {68.5n+pump_edge} {vdd}  {68.5n+pump_trst} {vdd}
+ {68.5n+pump_trst+pump_edge} 0  {70.5n} 0  {70.5n+pump_edge} {vdd}  {70.5n+pump_trst} {vdd}
+ {70.5n+pump_trst+pump_edge} 0  {72.5n} 0  {72.5n+pump_edge} {vdd}  {72.5n+pump_trst} {vdd}
+ {72.5n+pump_trst+pump_edge} 0  {74.5n} 0  {74.5n+pump_edge} {vdd}  {74.5n+pump_trst} {vdd}
+ {74.5n+pump_trst+pump_edge} 0  {76.5n} 0  {76.5n+pump_edge} {vdd}  {76.5n+pump_trst} {vdd}
+ {76.5n+pump_trst+pump_edge} 0  {78.5n} 0  {78.5n+pump_edge} {vdd}  {78.5n+pump_trst} {vdd}
+ {78.5n+pump_trst+pump_edge} 0  {80.5n} 0  {80.5n+pump_edge} {vdd}  {80.5n+pump_trst} {vdd}
+ {80.5n+pump_trst+pump_edge} 0
+ )
Vdnb2  dnb2_source 0 pwl(
+ 0 {vdd}  {16.5n} {vdd}  {16.5n+pump_edge} 0  {16.5n+50p} 0
+ {16.5n+50p+pump_edge} {vdd}  {20.5n} {vdd}  {20.5n+pump_edge} 0  {20.5n+100p} 0
+ {20.5n+100p+pump_edge} {vdd}  {24.5n} {vdd}  {24.5n+pump_edge} 0  {24.5n+200p} 0
+ {24.5n+200p+pump_edge} {vdd}  {28.5n} {vdd}  {28.5n+pump_edge} 0  {28.5n+pump_trst} 0
+ {28.5n+pump_trst+pump_edge} {vdd}  {30.5n} {vdd}  {30.5n+pump_edge} 0  {30.5n+pump_trst} 0
+ {30.5n+pump_trst+pump_edge} {vdd}  {32.5n} {vdd}  {32.5n+pump_edge} 0  {32.5n+pump_trst} 0
+ {32.5n+pump_trst+pump_edge} {vdd}  {34.5n} {vdd}  {34.5n+pump_edge} 0  {34.5n+pump_trst} 0
+ {34.5n+pump_trst+pump_edge} {vdd}  {36.5n} {vdd}  {36.5n+pump_edge} 0  {36.5n+pump_trst} 0
+ {36.5n+pump_trst+pump_edge} {vdd}  {(38.5n+100p)} {vdd}  {(38.5n+100p)+pump_edge} 0  {(38.5n+100p)+pump_trst} 0
+ {(38.5n+100p)+pump_trst+pump_edge} {vdd}  {40.5n} {vdd}  {40.5n+pump_edge} 0  {40.5n+pump_trst} 0
+ {40.5n+pump_trst+pump_edge} {vdd}  {42.5n} {vdd}  {42.5n+pump_edge} 0  {42.5n+pump_trst} 0
+ {42.5n+pump_trst+pump_edge} {vdd}  {44.5n} {vdd}  {44.5n+pump_edge} 0  {44.5n+pump_trst} 0
+ {44.5n+pump_trst+pump_edge} {vdd}  {46.5n} {vdd}  {46.5n+pump_edge} 0  {46.5n+pump_trst} 0
+ {46.5n+pump_trst+pump_edge} {vdd}  {48.5n} {vdd}  {48.5n+pump_edge} 0  {48.5n+pump_trst} 0
+ {48.5n+pump_trst+pump_edge} {vdd}  {50.5n} {vdd}  {50.5n+pump_edge} 0  {50.5n+pump_trst} 0
+ {50.5n+pump_trst+pump_edge} {vdd}  {52.5n} {vdd}  {52.5n+pump_edge} 0  {52.5n+pump_trst} 0
+ {52.5n+pump_trst+pump_edge} {vdd}  {54.5n} {vdd}  {54.5n+pump_edge} 0  {54.5n+pump_trst} 0
+ {54.5n+pump_trst+pump_edge} {vdd}  {56.5n} {vdd}  {56.5n+pump_edge} 0  {56.5n+pump_trst} 0
+ {56.5n+pump_trst+pump_edge} {vdd}  {58.5n} {vdd}  {58.5n+pump_edge} 0  {58.5n+pump_trst} 0
+ {58.5n+pump_trst+pump_edge} {vdd}  {60.5n} {vdd}  {60.5n+pump_edge} 0  {60.5n+(pump_trst+100p)} 0
+ {60.5n+(pump_trst+100p)+pump_edge} {vdd}  {62.5n} {vdd}  {62.5n+pump_edge} 0  {62.5n+pump_trst} 0
+ {62.5n+pump_trst+pump_edge} {vdd}  {64.5n} {vdd}  {64.5n+pump_edge} 0  {64.5n+pump_trst} 0
+ {64.5n+pump_trst+pump_edge} {vdd}  {66.5n} {vdd}  {66.5n+pump_edge} 0  {66.5n+pump_trst} 0
+ {66.5n+pump_trst+pump_edge} {vdd}  {68.5n} {vdd}  {68.5n+pump_edge} 0  {68.5n+pump_trst} 0
+ {68.5n+pump_trst+pump_edge} {vdd}  {70.5n} {vdd}  {70.5n+pump_edge} 0  {70.5n+pump_trst} 0
+ {70.5n+pump_trst+pump_edge} {vdd}  {72.5n} {vdd}  {72.5n+pump_edge} 0  {72.5n+pump_trst} 0
+ {72.5n+pump_trst+pump_edge} {vdd}  {74.5n} {vdd}  {74.5n+pump_edge} 0  {74.5n+pump_trst} 0
+ {74.5n+pump_trst+pump_edge} {vdd}  {76.5n} {vdd}  {76.5n+pump_edge} 0  {76.5n+pump_trst} 0
+ {76.5n+pump_trst+pump_edge} {vdd}  {78.5n} {vdd}  {78.5n+pump_edge} 0  {78.5n+pump_trst} 0
+ {78.5n+pump_trst+pump_edge} {vdd}  {80.5n} {vdd}  {80.5n+pump_edge} 0  {80.5n+pump_trst} 0
+ {80.5n+pump_trst+pump_edge} {vdd}
+ )
Rup2   up2_source  up2  100
Rupb2  upb2_source upb2 100
Rdn2   dn2_source  dn2  100
Rdnb2  dnb2_source dnb2 100
Cw_up2   up2  0 5f
Cw_upb2  upb2 0 5f
Cw_dn2   dn2  0 5f
Cw_dnb2  dnb2 0 5f
Vctrl2  vctrl2_src 0 1.2
Vsense2 vctrl2_src vctrl2 0
Cw_vctrl2 vctrl2 0 30f
Xpump2 up2 upb2 dn2 dnb2 vbp setupb soft vtop vctrl2 vdd 0 charge_pump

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
* The grid runs from 300 mV below the rail_lo trip in coarse steps to it, then
* in steps of @PUMP_STEP_MV@ mV, and VDD - 50 mV last.
echo "pump_points = $&npump"
let dmid_best = 1e3
let iup_mid = 0
let idn_mid = 0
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
      if abs(vnow - 1.2) lt const.dmid_best
        let const.dmid_best = abs(vnow - 1.2)
        let const.iup_mid = i_up
        let const.idn_mid = i_dn
      end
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

* ---------------------------------------------------------------
* Pulse charge and memory at the grid point nearest 1.2 V
* ---------------------------------------------------------------
* Q(w) = I (w + extra) is fitted to the bare pulses. The memory is the
* charge of the five idle cycles after a 100 ps PFD pulse, less five
* reference cycles, over the pulse's own charge, positive in the pulse's
* direction. Its time constant comes from the ratio r = 1 - q1/S of the
* first idle cycle's charge q1 to their sum S.
let jmid = 0
let dbest = 1e3
let j = 0
while j lt npump
  if abs(pump_grid[j] - 1.2) lt dbest
    let dbest = abs(pump_grid[j] - 1.2)
    let jmid = j
  end
  let j = j + 1
end
let vmid = pump_grid[jmid]
alter vsoft dc = 0
alter vctrl dc = $&vmid
alter vctrl2 dc = $&vmid
tran 5p 82.2n 0 10p

* charge into vctrl2 over each window, in fC
let qw = vector(16)
let tw = vector(16)
let tw[0] = 4n
let tw[1] = 8n
let tw[2] = 12n
let tw[3] = 16n
let tw[4] = 20n
let tw[5] = 24n
let tw[6] = 38n
let tw[7] = 40n
let tw[8] = 42n
let tw[9] = 44n
let tw[10] = 50n
let tw[11] = 60n
let tw[12] = 62n
let tw[13] = 64n
let tw[14] = 66n
let tw[15] = 72n
let k = 0
while k lt 16
  let tfrom = tw[k]
  let tto = tw[k] + 2n
  if k eq 9 or k eq 14
    let tto = tw[k] + 6n
  end
  if k eq 10 or k eq 15
    let tto = tw[k] + 10n
  end
  let qk = 1e3
  meas tran qk integ i(vsense2) from=$&tfrom to=$&tto
  if qk eq 1e3
    echo "error: pulse charge measure failed in window $&k"
    let const.bad = 1
  end
  let qw[k] = -qk * 1e15
  let k = k + 1
end

* extra width, least squares over 50, 100 and 200 ps
let wv = vector(3)
let wv[0] = 50
let wv[1] = 100
let wv[2] = 200
let wm = mean(wv)
let qu = vector(3)
let qd = vector(3)
let qu[0] = qw[0]
let qu[1] = qw[1]
let qu[2] = qw[2]
let qd[0] = -qw[3]
let qd[1] = -qw[4]
let qd[2] = -qw[5]
let sxx = 3*mean((wv - wm)*(wv - wm))
let iu = 3*mean((wv - wm)*(qu - mean(qu)))/sxx
let id = 3*mean((wv - wm)*(qd - mean(qd)))/sxx
if iu le 0 or id le 0
  echo "error: pulse charge does not grow with the width"
  let const.bad = 1
  let iu = 1
  let id = 1
end
let up_extra = (mean(qu) - iu*wm)/iu
let dn_extra = (mean(qd) - id*wm)/id

* memory after the 100 ps pulses
let qref_up = qw[10]/5
let qref_dn = qw[15]/5
let qp_up = qw[6] - qref_up
let qp_dn = qw[11] - qref_dn
let q1_up = qw[7] - qref_up
let q1_dn = qw[12] - qref_dn
let s_up = qw[7] + qw[8] + qw[9] - 5*qref_up
let s_dn = qw[12] + qw[13] + qw[14] - 5*qref_dn
let mem = 50*(s_up/qp_up + s_dn/qp_dn)
let tau = 100
if abs(mem) ge 1
  let ssum = s_up/qp_up + s_dn/qp_dn
  let q1sum = q1_up/qp_up + q1_dn/qp_dn
  let r = 1 - q1sum/ssum
  if r gt 0.05 and r lt 0.99
    let tau = -2000/ln(r)
  end
  if r ge 0.99
    let tau = -2000/ln(0.99)
    echo "note: the memory does not decay within five cycles"
  end
end
let vmid_mv = vmid*1000
echo "pump pulse charges at vctrl $&vmid_mv mV: up $&qu fC, dn $&qd fC"
echo "pump_up_extra_ps = $&up_extra"
echo "pump_dn_extra_ps = $&dn_extra"
echo "pump_memory_pct = $&mem"
echo "pump_memory_tau_ps = $&tau"

* A PFD pulse's own charge against the DC current at the same vctrl: the
* idle node's step as the steering gates move costs part of each pulse.
* qp is the 100 ps pulse's charge beyond the balanced reset overlap, and
* I x 100 ps is 0.1 I fC with I in uA.
if iup_mid le 0 or idn_mid le 0
  echo "error: no DC current at the pulse grid point"
  let const.bad = 1
  let iup_mid = 1
  let idn_mid = 1
end
let pulse_gain = 0.5*(qp_up/(0.1*iup_mid) - qp_dn/(0.1*idn_mid))
echo "pump pulse charges of 100 ps PFD pulses: up $&qp_up fC at $&iup_mid uA, dn $&qp_dn fC at $&idn_mid uA"
echo "pump_pulse_gain = $&pulse_gain"

if bad gt 0
  echo "error: pump measures failed"
  quit 1
end
echo "pump deck done"
quit 0
.endc
.end
