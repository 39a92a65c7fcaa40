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

.ends delay_line
