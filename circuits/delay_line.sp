* ---------------------------------------------------------------
* delay_line.sp   Ten-cell line with input driver and bias
* ---------------------------------------------------------------

.subckt delay_line in tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10
+ tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 vctrl vbp vtop vdd vss

Xinput in tp0 tn0 vdd vss line_input

* ---------------------------------------------------------------
* Cells
* ---------------------------------------------------------------
Xcell1  tp0 tn0 tp1  tn1  vctrl vbp vdd vss delay_cell
Xcell2  tp1 tn1 tp2  tn2  vctrl vbp vdd vss delay_cell
Xcell3  tp2 tn2 tp3  tn3  vctrl vbp vdd vss delay_cell
Xcell4  tp3 tn3 tp4  tn4  vctrl vbp vdd vss delay_cell
Xcell5  tp4 tn4 tp5  tn5  vctrl vbp vdd vss delay_cell
Xcell6  tp5 tn5 tp6  tn6  vctrl vbp vdd vss delay_cell
Xcell7  tp6 tn6 tp7  tn7  vctrl vbp vdd vss delay_cell
Xcell8  tp7 tn7 tp8  tn8  vctrl vbp vdd vss delay_cell
Xcell9  tp8 tn8 tp9  tn9  vctrl vbp vdd vss delay_cell
Xcell10 tp9 tn9 tp10 tn10 vctrl vbp vdd vss delay_cell

* dummy load on cell 10
Xdummy tp10 tn10 dummyp dummyn vctrl vbp vdd vss delay_cell

Xbias vctrl vbp vtop vdd vss replica_bias

* ---------------------------------------------------------------
* Estimated wire load
* ---------------------------------------------------------------
* Tap nets run one cell pitch plus the drop to tap_convert, and the
* bias nets run the length of the line to the pump and loop cap.
Cwtp0  tp0  vss 10f
Cwtn0  tn0  vss 10f
Cwtp1  tp1  vss 10f
Cwtn1  tn1  vss 10f
Cwtp2  tp2  vss 10f
Cwtn2  tn2  vss 10f
Cwtp3  tp3  vss 10f
Cwtn3  tn3  vss 10f
Cwtp4  tp4  vss 10f
Cwtn4  tn4  vss 10f
Cwtp5  tp5  vss 10f
Cwtn5  tn5  vss 10f
Cwtp6  tp6  vss 10f
Cwtn6  tn6  vss 10f
Cwtp7  tp7  vss 10f
Cwtn7  tn7  vss 10f
Cwtp8  tp8  vss 10f
Cwtn8  tn8  vss 10f
Cwtp9  tp9  vss 10f
Cwtn9  tn9  vss 10f
Cwtp10 tp10 vss 10f
Cwtn10 tn10 vss 10f
Cwdp   dummyp vss 10f
Cwdn   dummyn vss 10f
Cwvc   vctrl vss 30f
Cwvbp  vbp   vss 30f
Cwvtop vtop  vss 30f

.ends delay_line
