# Loop: the settling run with the line, converters and div8 fitted

## 1. Design

The settling run (benches/loop/settling.sh, function settling_run) was
first built to run the macro from reset through DETECT, VERIFY, soft mode
and the handover to a declared lock, and 20 reference cycles beyond the rise
of locked, with the logic's own search (the co-simulation wrapper's ENTRY 0)
on the supply network; it now enters RELEASE through release_entry on the
tap and code of the bench's DETECT and VERIFY runs on transistors (section
6). Sections 1 to 5 describe the first form. The line, its ten tap converters and div8 are behavioural
(benches/loop/behavioural.sp); every other block is transistors. The bench
writes a copy of circuits/colvane.sp into its run folder with the three
instances renamed to delay_line_behavioural, tap_convert_behavioural and
div8_behavioural, and a netlist without the delay_line, tap_convert, div8 and
div8_toggle subcircuits, so no deck of the run can place their transistors.

The blocks are described in the table below.

| Block | Model |
|---|---|
| Line | A fixed stage from ref to tap 1 less one cell, then ten cells. Each stage is a ramp of 0 to 1 on a 1 pF capacitor whose rate is half the inverse of the cell's delay at the vctrl the cells see, f vctrl + (1 - f) v_lag, with v_lag a first-order lag of line_lag_ps (the model's law). A cell slower than t_slow at the run's frequency stops its ramp, so the edge dies there. |
| Line's bias | The replica bias of the corner's netlist (the devices on the bias instance's nets in the extracted line, with their wiring), so vbp and vtop are the drawn replica's. The cells and converters add a capacitance on vctrl and on vbp and a supply current, measured in the same bench. The receiver ref drives a line_input as its load. |
| Tap converter | Two ramps (to out and to lat) with their own rising and falling delays against vbp, driving the mux leg through 400 ohm and the latch through 2 kohm. |
| div8 | Three XSPICE toggle stages on the rising edges of ref_aux, the last one carrying the fitted rising and falling delays, through a bridge with 40 ps edges and 300 ohm; 2 fF on ref_aux stands for the input stage. |

The ramps are tanh-shaped on both sides. A ramp with clamped corners lost up
to 10 ps a cell to the time step at a 10 ps largest step; the tanh shape gives
cell delays within 0.3 ps of those at a 2 ps step. Its midpoint comes after
0.832 of 0.5 / rate, a factor that the fit measures. The ramps' drive is off
at the operating point, where every ramp rests at 0 with the reference low:
with it on, gmin and source stepping failed on the chain of steep stages and
each failed search cost seconds.

The whole extracted line and ten converters held static in the deck were
tried first for the line's bias, since they keep every load exact. A deck
with them and the behavioural stages alone took 21 s for 10 ns against 1.1 s
with the replica alone (tt_027C_1v80, a machine shared with other runs): the
static transistors cost as much a time step as switching ones.

## 2. Fit

settling_fit takes the characterisation's params.txt at the corner and runs
its own decks at the same corner, from the corner's header and netlist.

1. Loads: the whole line with its input low and ten converters against the
   replica alone, at the middle fit point: the difference of the admittance
   on vctrl and of the admittance into vbp at 100 MHz, and of the supply
   current at the operating point.
2. Transistor line deck: receivers, the extracted line, ten converters, the
   mux with tap 3 selected, out_buffer, spine, fb receiver and the disarmed
   edge detector with the macro's wire estimates, at vtop and at one and two
   quarters of the way from vtop to the vctrl of t_slow at the run's
   frequency (1450, 1351 and 1251 mV at tt). It gives ref_in to ref, the
   converter's delays (tap 3 to mux3, tap 4 to lat4, rising and falling) and
   vbp, on the second reference edge.
3. div8 deck: ref_aux with its loads and div8 driving clk_div8 (10 fF and
   5 fF), the delays of its second rising and falling output edges after the
   ref_aux edge before them.
4. The line's table is the model's at the run's frequency (the 250 and
   500 MHz tables mixed, the 500 MHz table below its last point scaled from
   the 250 MHz one) and t_slow linear through its three frequencies.
5. The same decks with the behavioural blocks, three passes: the cells'
   measured delay sets the shape factor, the fixed stage takes tap 1 less
   its cell against t_in_ps as a line over the cell delay (the first cell
   starts from the fixed stage's slope, which moves it by 0.2 of a cell),
   the converters take a secant step on each delay, and the divider its
   offset. The third pass is the check that the bench prints.

The check at tt_027C_1v80 is given in the table below (test driver under
build/ with the header, netlist and params.txt of `signoff sim
signoff/colvane.toml characterise --corner tt_027C_1v80`, tree of 942531c
with the working changes of the time; extracted line, schematic converters,
mux, edge detector and div8).

| Quantity | 1450.2 mV | 1350.5 mV | 1250.9 mV |
|---|---|---|---|
| Taps 1 to 10 against t_in + k cells of the table (ps) | -3.0 to -2.8 | +1.7 to +1.9 | -1.5 to -1.2 |
| Converter to mux3, rising / falling (ps) | -0.1 / -0.4 | +0.1 / 0.0 | -0.1 / 0.0 |
| Converter to lat4, rising / falling (ps) | -0.2 / -0.3 | +0.1 / +0.1 | +0.1 / 0.0 |
| ref_in to ref, behavioural line against the extracted line (ps) | -3.7 | -3.7 | -3.7 |
| div8 rising / falling (ps) | 0.0 / 0.0 | | |

The taps' error is the fixed stage's: within a point the ten taps agree to
0.3 ps, so the cells match the table and the first cell's dependence on the
fixed stage's slope is left as a residue of 3 ps at most.
The line and converters add 34.1 fF on vctrl, 2.35 pF on vbp and 1.19 mA at
1350.5 mV, and vbp is 766.0 mV with and without them. ref_in to ref is
3.7 ps shorter than with the extracted line's own line_input on ref, because
the schematic line_input carries no extracted wiring.

## 3. Cost

The fit decks took 7.9 CPU-minutes at tt (transistor line deck 114 s, each
of the three behavioural passes about 110 s, the loads and dividers under
10 s each).

A copy of the settling deck stopped at 40 ns (reset, SETUP on the wrapper's
clock and the start of DETECT) took 370 CPU-seconds at tt: 6914 time points,
1443 of them rejected, 25 164 iterations, 204 s in the device load and 108 s
in the factorisation. The same deck with the macro's own line, converters and
div8 took 520 CPU-seconds: 6029 time points, 1087 rejected, 23 079
iterations, 248 s load and 185 s factorisation. The behavioural blocks cut
the cost of a time step by about 38 % but add about 15 % more time points,
so the run costs about 29 % less. Both were run beside five to seven other
simulations on eight cores.

At 9.2 CPU-seconds a simulated nanosecond, a run from reset to 20 cycles
after lock (about 400 ns with the logic's own DETECT and VERIFY) costs about
an hour a corner, not the 25 CPU-minutes aimed at. The transistor blocks
that stay (the receivers, the mux with its retiming registers, out_buffer,
the edge detector, start gate, PFD, pump, loop capacitor and rail detector)
set the cost.

## 4. Results at tt

The run at tt_027C_1v80 (driver as in section 2, its fit from the single
offset step on the converters, whose errors were -3.3 to -13.0 ps) gave the
figures in the table below, beside the whole transistor acquisition of the
datasheet's results (a different tree). It took 61.4 CPU-minutes in ngspice
(69 066 time points over about 410 ns) and 66 CPU-minutes with the fit, on a
machine shared with five to seven other simulations.

| Figure | Settling run | Whole transistor run |
|---|---|---|
| Tap, code (the logic's choice) | 7, 4 | 7, 4 |
| lock_declared_ns | 192.0 | 192 |
| first_pulse_down | 1 | DOWN |
| soft_error_ps | -15.9 | -2.5 |
| handover_excursion_ps | -11.6 | 1.3 |
| lock_error_max_ps | 11.60 | 1.33 |
| locked_settling, settled | 1, 1 | |

VERIFY tried taps 7, 8 and 7 and released at 178.5 ns; soft fell at
242.5 ns and locked rose at 370.5 ns.

## 5. Open

- The cost target of about 25 CPU-minutes a corner is missed (section 3).
- The settling run locks with a static error of about -11.6 ps where the
  whole transistor run held 1.33 ps (section 4). Part of it is ref_in to ref,
  3.7 ps shorter with the schematic line_input on ref; the rest is not
  explained yet. ss and ff were not run.
- The line's gap gain (line_gap_gain) is left out of the behavioural line.
- The static supply current of the line and converters is a constant taken
  at the middle fit point, and the behavioural outputs draw their switching
  current from no supply.

## 6. Start at RELEASE (review item R40)

The run from reset cost 57 to 65 CPU-minutes of transient a corner, of which
178.5 ns of 410 were DETECT and VERIFY on the fitted line, and CI's run of
4f64e8a did not end within its 7200 s. The run now writes the tap and code
of the bench's DETECT and VERIFY runs on transistors as presets, and the
logic goes from its SETUP cycles to RELEASE through release_entry at
18.5 ns, with vctrl at vtop as after a search; the fit runs beside DETECT
and VERIFY. `signoff sim signoff/colvane.toml loop --corner C` on 5c18b7d
(three corners side by side):

| Figure | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| Tap, code | 7, 4 | 4, 1 | 10, 7 |
| lock_declared_ns | 192.0 | 192.0 | 192.0 |
| first_pulse_down | 1 | 1 | 1 |
| soft_error_ps | -15.19 | -42.69 | -59.01 |
| handover_excursion_ps | -11.40 | -32.43 | -25.25 |
| lock_error_max_ps | 11.40 | 20.82 | 6.02 |
| settled | 1 | 0 | 1 |
| Transient CPU minutes | 34.7 | 38.2 | 38.2 |
| Time points | 40 864 | | 52 031 |

At tt the figures are those of the run from reset within 0.1 ps (11.36 ps
lock_error_max, -11.49 ps excursion there), so the search on the fitted line
did not change what follows the release. ss ends with settled = 0 as before
(signoff/pending, review-R31-settling-ss). The whole sequence from reset
stays on transistors in the main job (bench acquisition).
