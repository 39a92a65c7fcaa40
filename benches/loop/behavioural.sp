* ----------------------------------------------------------------------------
* behavioural.sp   Fitted line, tap converters and div8 of the settling run
* ----------------------------------------------------------------------------
* The values come from the fit that benches/loop/settling.sh writes into the
* run folder (behavioural_fit.sp), included ahead of this file.

* ----------------------------------------------------------------------------
* Stage of a behavioural ramp
* ----------------------------------------------------------------------------
* r runs from 0 to 1 at the rate v(rate) (1/ns, half the inverse of the
* delay) towards the level of the input ramp. Both steps are tanh-shaped so
* that the solver resolves the edge on its truncation error; a clamped ramp
* with sharp corners lost up to 10 ps a cell to the time step. The shape
* makes a stage faster than 0.5 / rate by the factor beh_shape, which the
* fit divides out. The drive is off at the operating point, where every
* ramp rests at 0 with the reference low: Newton's method did not converge
* on the chain of steep stages, and each failed search cost seconds.
.subckt behavioural_stage in r rate
bramp 0 r i = (time > 0) * 1p * 1e9 * v(rate) * tanh((0.5 + 0.5 * tanh((v(in) - 0.5) / beh_width) - v(r)) / beh_drive)
cramp r 0 1p
rhold r 0 1g
.ends behavioural_stage

* The same with its own rates for rising and falling edges
.subckt behavioural_stage2 in r rate_rise rate_fall
bramp 0 r i = (time > 0) * 1p * 1e9 * ((v(in) > v(r)) ? v(rate_rise) : v(rate_fall))
+ * tanh((0.5 + 0.5 * tanh((v(in) - 0.5) / beh_width) - v(r)) / beh_drive)
cramp r 0 1p
rhold r 0 1g
.ends behavioural_stage2

* ----------------------------------------------------------------------------
* Line
* ----------------------------------------------------------------------------
* The line's replica bias stays transistors (delay_line_replica, taken from
* the corner's netlist), so vbp and vtop are the drawn replica's. What the
* cells and converters add on vctrl and vbp, and their supply current, are
* kept as a capacitance and a current measured in the fit. The whole line
* held static in the deck was exact as well, but its 380 transistors cost as
* much a time step as the switching line.
.subckt delay_line_behavioural in tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10
+ tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 vctrl vbp vtop vdd vss

xreplica vctrl vbp vtop vdd vss delay_line_replica
cvctrl_load vctrl vss {line_vctrl_c}
cvbp_load vbp vdd {line_vbp_c}
isupply vdd vss {line_supply}

* The receiver sees line_input's gates, as its twins see their dummies.
xinput_load in load_p load_n vdd vss line_input

* vctrl at which the cells take their delay, with vbp's lag
blag 0 lag i = 1p * (v(vctrl) - v(lag)) / line_lag
clag lag 0 1p
rlag lag 0 1g
bcell cell 0 v = line_instant * v(vctrl) + (1 - line_instant) * v(lag)

* Rate of every cell; an edge stops in a cell slower than t_slow.
brate rate 0 v = (v(cell) < line_v_low) ? 0 :
+ ((line_delay(v(cell)) > line_t_slow) ? 0 : 0.5e-9 * beh_shape / line_delay(v(cell)))
brate_fixed rate_fixed 0 v = 0.5e-9 * beh_shape / (line_fixed + line_fixed_gain * line_delay(max(v(cell), line_v_low)))

* Receiver output to tap 1 less one cell, then ten cells. The first cell
* starts from the fixed stage's slope and not a cell's, which moves its
* delay with the cells' by line_fixed_gain of a cell; the fixed stage takes
* that share back.
bstart start 0 v = 0.5 + 0.5 * tanh((v(in) - 0.5 * (v(vdd) + v(vss))) / (beh_width * (v(vdd) - v(vss))))
xfixed start r0 rate_fixed behavioural_stage
xcell1  r0 r1  rate behavioural_stage
xcell2  r1 r2  rate behavioural_stage
xcell3  r2 r3  rate behavioural_stage
xcell4  r3 r4  rate behavioural_stage
xcell5  r4 r5  rate behavioural_stage
xcell6  r5 r6  rate behavioural_stage
xcell7  r6 r7  rate behavioural_stage
xcell8  r7 r8  rate behavioural_stage
xcell9  r8 r9  rate behavioural_stage
xcell10 r9 r10 rate behavioural_stage

* Taps as a differential pair of 1 V
btp1  tp1  0 v = v(r1)
btn1  tn1  0 v = 1 - v(r1)
btp2  tp2  0 v = v(r2)
btn2  tn2  0 v = 1 - v(r2)
btp3  tp3  0 v = v(r3)
btn3  tn3  0 v = 1 - v(r3)
btp4  tp4  0 v = v(r4)
btn4  tn4  0 v = 1 - v(r4)
btp5  tp5  0 v = v(r5)
btn5  tn5  0 v = 1 - v(r5)
btp6  tp6  0 v = v(r6)
btn6  tn6  0 v = 1 - v(r6)
btp7  tp7  0 v = v(r7)
btn7  tn7  0 v = 1 - v(r7)
btp8  tp8  0 v = v(r8)
btn8  tn8  0 v = 1 - v(r8)
btp9  tp9  0 v = v(r9)
btn9  tn9  0 v = 1 - v(r9)
btp10 tp10 0 v = v(r10)
btn10 tn10 0 v = 1 - v(r10)

.ends delay_line_behavioural

* ----------------------------------------------------------------------------
* Tap converter
* ----------------------------------------------------------------------------
* Delays to out and lat, rising and falling, against vbp. The outputs drive
* the mux leg and the latch through the resistance of the converter's last
* stage, so the loads see an edge of the right shape; the fit takes the
* resistance's share out of the internal delays.
.subckt tap_convert_behavioural inp inn out lat vbp vdd vss

bin in 0 v = 0.5 + 0.5 * v(inp) - 0.5 * v(inn)

brate_out_rise rate_out_rise 0 v = 0.5e-9 * beh_shape / conv_out_rise(v(vbp))
brate_out_fall rate_out_fall 0 v = 0.5e-9 * beh_shape / conv_out_fall(v(vbp))
brate_lat_rise rate_lat_rise 0 v = 0.5e-9 * beh_shape / conv_lat_rise(v(vbp))
brate_lat_fall rate_lat_fall 0 v = 0.5e-9 * beh_shape / conv_lat_fall(v(vbp))
xout in r_out rate_out_rise rate_out_fall behavioural_stage2
xlat in r_lat rate_lat_rise rate_lat_fall behavioural_stage2

bout out_drive vss v = (v(vdd) - v(vss)) * (0.5 + 0.5 * tanh((v(r_out) - 0.5) / beh_width))
rout out_drive out {conv_out_r}
blat lat_drive vss v = (v(vdd) - v(vss)) * (0.5 + 0.5 * tanh((v(r_lat) - 0.5) / beh_width))
rlat lat_drive lat {conv_lat_r}

.ends tap_convert_behavioural

* ----------------------------------------------------------------------------
* Divider
* ----------------------------------------------------------------------------
* Three toggle stages on rising edges of ref_aux; the last stage carries the
* fitted delay, rising and falling. The input stage's gates are kept as a
* capacitance on ref_aux.
.subckt div8_behavioural in out vdd vss

cin in vss {div_input_c}
ain [in] [clock] div_in
.model div_in adc_bridge(in_low={div_threshold} in_high={div_threshold} rise_delay=1e-12 fall_delay=1e-12)
ahigh high div_high
.model div_high d_pullup
atoggle1 high clock NULL NULL half half_b div_first
atoggle2 high half NULL NULL quarter quarter_b div_first
atoggle3 high quarter NULL NULL eighth eighth_b div_last
.model div_first d_tff(clk_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12 ic=0)
.model div_last d_tff(clk_delay=1e-12 rise_delay={div_rise} fall_delay={div_fall} ic=0)
aout [eighth] [drive] div_out
.model div_out dac_bridge(out_low=0 out_high={div_high_v} out_undef={div_threshold} t_rise={div_edge} t_fall={div_edge})
rout drive out {div_r}

.ends div8_behavioural
