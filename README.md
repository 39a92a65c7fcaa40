# Colvane

Colvane is a wide-range delay-locked loop for SKY130 at 1.8 V. It takes the
fabric root clock of a network-on-chip router cluster at 250 to 500 MHz and
drives the cluster's local spine with exactly one reference period of latency,
measured at the spine, through frequency steps. It ports the phase-selection,
start-controlled DLL of "A Wide-Range Delay-Locked Loop With a Fixed Latency
of One Clock Cycle" (IEEE Journal of Solid-State Circuits, August 2002) to
this process. Every analog block is a hand-written SPICE subcircuit of the
kit's transistors.

## 1. Block diagram

```
ref_in ─► in_buffer (ref) ─┬─► line_input ─► delay_cell x10 + dummy ─► tap_convert x10 ─┬─► tap_mux ─► out_buffer ─► spine_out
                           │                 ▲ vctrl, vbp, vtop (replica_bias)          │                              │ spine 200 fF
                           │                                                            └─► edge_detect ─► d1..d10,    │
                           └─► start_gate ─► pfd ─► charge_pump ─► vctrl ◄─ loop_cap         d_verify, d_audit          │
                                   ▲ fb                                                                                │
                                   └──────────── in_buffer (fb) ◄─ spine_fb ◄──────────────────────────────────────────┘
ref_in ─► in_buffer (aux) ─► ref_aux ─► div8 ─► clk_div8 (logic); ref_aux also times the edge_detect window
```

Before each lock the edge detector finds the last tap of the line that lies
within one period at minimum delay (DETECT), the logic steps down from it
until a guarded spine latch accepts the whole path to the spine (VERIFY), and
the loop capacitor is switched to suit the tap. At release the PFD leaves
reset with its UP side held, so the first pulse is a DOWN pulse and the delay
can only grow towards one period.

## 2. Results

The figures below come from the .ci/run of commit daaee7c on a clean clone:
`signoff run signoff/colvane_line.toml` and `signoff run
signoff/colvane.toml`. The delay line (line_input, ten cells, the dummy and
the replica bias) is drawn in Magic (layout/delay_line.tcl) and every bench
of the loop takes its extracted netlist (capacitance only). Every other block
is a schematic. The loop bench feeds the macro through a stated supply
network (package, grid and decoupling, doc/datasheet.rst section 15) and runs
the whole transistor loop at 500 MHz with the logic in it (d_cosim), from the
tap and code that its own DETECT and VERIFY runs chose, loaded through the
register port with release_entry. The logic's reset and its first SETUP
cycles run on the co-simulation wrapper's own clock, and the logic enters
RELEASE on the macro's first clk_div8 edge after 10 ns. A 100 ps phase step
comes at 290 ns, and the run ends at 362 ns. locked is the logic's own
output, 1 only if lock was declared and held to the end. The model figures
come from the same run (bench model: the characterisation of every block at
the corner, then `colvane-model sweep`), and so do the logic rows and the
mismatch row (benches logic and pfd_cp). Every row not met stands on
signoff/pending with its reason, and so does every part that is not built
yet (the logic's flow at that run, with the jitter and ripple benches,
loop_250_ff and the spine's break-before-make tap change, whose state since
then is given below the table). The line's configuration passed
(SIGNOFF PASS: drc, lvs, pex, line_slow_end at every corner and the layout
fault line_tap_via_row caught), and the main configuration ended SIGNOFF
OPEN, with 18 of its 24 rows met and the other six on signoff/pending.

| Row | Limit | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Status |
|---|---|---|---|---|---|
| line_slow_end (ps, extracted line) | at least 400 | 489.4 | 552.0 | 410.3 | met |
| lock_tt_transistors (locked) | 1 | 1 | | | met |
| lock_transistors (locked) | 1 | 1 | 1 | 1 | met |
| one_period_transistors (periods) | 1 | 1 | 1 | 1 | met |
| static_phase_error (ps) | at most 60 | 0.29 | 1.08 | 3.43 | met at 500 MHz; fails at 250 MHz at ff_n40C_1v89, where the spine settles 97 to 100 ps ahead (signoff/pending, loop_250_ff) |
| static_phase_error_mismatch (ps, schematic pump and PFD, 20 samples) | at most 100 | 18.3 | | | met |
| deterministic_jitter (ps pp, with the supply network) | at most 8, ss | 2.05 | 1.55 | 1.62 | met |
| power (mW, at the board source) | at most 8, tt | 7.71 | 5.89 | 8.99 | met |
| model_agreement (%, model against transistors) | at most 20 | 15.04 | 45.21 | 69.24 | met at tt, open at ss and ff (signoff/pending) |
| lock_range_model (false locks, model) | 0 | 0 | 0 | 0 | met |
| relock_steps_model (failures, model) | 0 | 0 | 31 | 0 | open at ss (signoff/pending, R28) |
| lock_time (cycles from reset, model) | at most 500 | 250 | 266 | 250 | met |
| bandwidth_low (% of fref, model) | at least 2.5 | 4.24 | 4.92 | 2.67 | met |
| bandwidth_high (% of fref, model) | at most 10 | 5.74 | 6.03 | 4.63 | met |
| logic_bench (failures, logic on the model) | 0 | 0 | | | met |
| logic_no_fit (model) | 1 | 1 | | | met |
| logic_reset (unknown outputs, Icarus) | 0 | 0 | | | met |

The project rows below come from the same run.

| Row | Limit | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Status |
|---|---|---|---|---|---|
| pump_memory (%, schematic pump) | at most 5 | 4.79 | 1.31 | 1.67 | met |
| lock_error_max (ps) | at most 60 | 1.33 | 1.90 | 4.15 | met |
| rail_hi_release_above_vtop (mV) | at least 30 | 71.8 | 68.4 | 75.5 | met (68.29 worst of six mismatch samples at tt) |

The loop bench also reports the figures below, which no row holds.

| Figure | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| Tap and capacitor code | 7, 4 | 4, 1 | 10, 7 |
| First pulse after release | DOWN | DOWN | DOWN |
| Lock declared after release (ns) | 192 | 192 | 224 |
| Soft-mode error before the handover (ps) | -2.5 | -18.8 | -10.0 |
| Largest error from the handover to the step (ps) | 1.3 | -11.1 | 4.2 |
| Settling, transistors and model (cycles) | 2.491, 2.116 | 3.006, 1.647 | 1.727, 2.924 |
| Lock vctrl and vtop (mV, against the board's ground) | 1338, 1449 | 1278, 1376 | 1276, 1522 |

Since that run the loop is signed off in the specification's two runs
(bench loop, doc/datasheet.rst section 19): a settling run in which the
logic enters RELEASE through release_entry on the tap and code of the
bench's DETECT and VERIFY runs on transistors and goes through soft mode
and the handover to a declared lock, with the line, its converters and div8
behavioural and fitted at the corner, and a transistor run of the whole
macro started in lock through locked_entry with the reference 100 ps late.
In the whole run of 3fe56e7 (.ci/run on a clean clone, 94.6 minutes and
523 CPU-minutes on 8 cores) the settling run declared and held lock 192 ns
after release at every corner (lock_error_max 11.40 / 20.82 / 6.02 ps), and
the transistor run held lock at one period with a first correction of the
right sign, with static phase errors at 500 MHz of 3.59 / 8.57 / 4.29 ps,
1.951 ps pp at ss and 7.80 mW at tt, and model_agreement of 1.78 / 41.52 /
37.93 % (on signoff/pending). The multiplexer's legs change break-before-make
on their own taps' falling edges (spine_glitch: 0.4225 T at ss and 0.4715 T
at ff, no extra edge). The whole transistor acquisition is the main job (bench
acquisition, `make loop`), and loop_250_ff runs outside the whole run (`make
loop-250-ff`). The jitter bench gave 0.996 ps rms at tt.

The whole run of commit e852c68 (.ci/run on a clean clone with an empty
HOME, 8 cores, 35.7 minutes and 205.9 CPU-minutes) printed the same figures
as that of 3fe56e7 for every row, ended SIGNOFF OPEN with only
relock_steps_model at ss and model_agreement at ss and ff failing (both on
signoff/pending), caught all five faults, and met the flow rows.

The logic goes through the stock OpenROAD flow on sky130hd (bench flow,
flow/run.sh): in `signoff sim signoff/colvane.toml flow` on commit b613d5f
and in the whole run of e852c68 the routed block of 1045 cells had a worst slack of 0.5885 ns at the slow
corner and 0.1827 ns at the fast one with a 5 % derate, and no routing or
antenna violation (doc/datasheet.rst, section 20).

The range of the line at each corner and the model's figures are in the
datasheet (doc/datasheet.rst, sections 6 and 11). The delay line's tuning at
the three corners (doc/plots/tuning_curve.png) comes from the delay_line
bench on the extracted line (`signoff sim signoff/colvane.toml delay_line
--corner C`), and its title names the commit of the runs. The model's lock
map (doc/plots/lock_map.png, `colvane-model map`) gives the tap that the
logic chose and the lock cycles of a cold start from reset every 1 MHz from
250 to 500 MHz at each corner, from characterise runs. The lock transient
(doc/plots/lock_transient.png) is still the one from the first loop bench,
which played the logic by fixed times. `make plots` draws it again from the
tt run of bench acquisition (`make loop`), or from the loop bench's settling
run, when one is in build/signoff. All three plots are written by
scripts/plots.py.

## 3. Commands

The main job runs the whole transistor acquisition at 500 MHz at the typical
corner, with the SystemVerilog logic in it through ngspice's Icarus
co-simulation, then the model on the same phase step. It is bench
acquisition, and it is run at each corner (`CORNER=...`) before a release:

    make loop

It characterises the blocks at the corner, runs DETECT and VERIFY on
transistors, then the 362 ns loop run from the logic's SETUP through RELEASE,
soft mode, the handover and a declared lock to a 100 ps phase step. The same
run took 54 to 93 minutes a corner on the drawn line in the whole run of
daaee7c, before the tap mux had enable registers on its legs. With them, the
loop deck's first 44 ns at tt took 8.5 CPU-minutes on one core (the deck of
`make loop` cut short, drawn line, tree of 71c4cc5), so a corner takes an
hour and a half or more. It prints each figure of the acquisition. The bench
has no row, because the loop's rows are signed off by shorter transistor runs.
`signoff sim` exits with status 1 when a simulation of the bench fails, and
`make loop` then ends with make's own `Error 1` line after the bench's error.

A quick job draws the model's lock map at the typical corner in under a
minute, from the parameter file model/corners/tt_027C_1v80.txt that the
characterisation wrote (`make quick-parameters` writes it again after a
circuit change, in about four minutes):

    make quick

The tests build the measurement library, the logic (Verilated) and the
event-driven model from source, run their unit tests, draw the delay line
(`make layout`, Magic), run `signoff run signoff/colvane_line.toml` and
`signoff run signoff/colvane.toml` whole, side by side, and print the open
items:

    make check

Other targets run parts on their own: `make rtl-check` (Verilator lint,
Yosys synthesis check, the Icarus reset test and smoke bench), `make
logic-bench` (the model-closed scenarios), `make test-model`, and `make
model-sweep` or `make model-cases` with MODEL_PARAMS set to a parameter file
that the characterise bench wrote. The build needs g++, make, python3, ngspice (with
its Icarus co-simulation library), Icarus Verilog, Verilator, Magic, Netgen
and KLayout; .ci/run installs any of them that are missing. The flow bench
needs Yosys, OpenROAD and OpenROAD-flow-scripts in $FLOW_HOME, which .ci/run
checks for. `make flow` runs the flow alone into build/flow, `make
flow-gate-sim` runs the smoke bench on the routed netlist in Icarus with the
kit's cell models (not run by CI), and `make flow-plot` writes
doc/plots/flow_layout.png.
`make layout-plot` writes doc/plots/delay_line_layout.png and `make
phase-noise-plot` writes doc/plots/phase_noise.png (from the tt jitter bench),
both through KLayout's Python module and numpy ($PYTHON_EXE). `make plots`
creates a venv at build/venv (`python3 -m venv`) and installs matplotlib
3.11.2 from PyPI into it, with the packages it pulls in, at the versions
pinned in scripts/plots_requirements.txt. It then runs scripts/plots.py with
that venv's python. It runs the delay_line bench and the characterise bench
at the three corners into build/plots, five at a time (PLOT_JOBS). A run
already there is read as it is, and each run's commit is written beside it
in commit.txt. Remove build/plots to run the benches again after a circuit
change. On a clean clone the whole target took about 12 minutes.

`signoff` is a tool that this project needs: it is installed on the machine
and judges the configuration in signoff/. Only a run whose last line is
SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every failing
item on signoff/pending, with its reason.

## 4. Contents

The repository holds the parts below.

| Path | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the levels delay_line and colvane |
| layout/ | delay_line.tcl, the Magic script that draws the delay line into build/layout |
| rtl/ | the control logic in SystemVerilog |
| flow/ | the stock OpenROAD flow of the logic on sky130hd (run.sh, config.mk, constraints.sdc) |
| crossings/ | configurations that add the range crossings to the two sign-off configurations, run outside CI by `make crossings` (doc/crossings.rst) |
| model/ | the event-driven loop model around the Verilated logic, colvane-model, and the typical corner's parameter file for the quick job (model/corners/, written by `make quick-parameters`) |
| benches/ | one ngspice testbench a block, the characterisation, model, loop and logic benches, the co-simulation wrapper and the behavioural loop |
| src/measure/ | C++ edge and latency measurement library and the colvane-measure tool |
| tests/ | unit tests of the measurement library and the model, the logic's reset test, smoke bench and scenarios, their cases, and the deliberate test bugs of the faults |
| signoff/ | sign-off configuration, the locked limits and the open items |
| scripts/ | plots.py (with plots_requirements.txt), layout_png.py, phase_noise_png.py and flow_layout_png.py, the generators of the plots in doc/plots/, crossings.sh, which reruns the corner crossings, and parameters_header.sh, which heads the quick job's parameter file |
| doc/ | datasheet, port note, design review, logic, crossings, design notes, plots |

The behavioural loop in benches/behavioural_loop.sp (`make behavioural`)
closed the loop on ideal stand-ins before any transistor was drawn. It is a
design aid and never gives a sign-off figure.
