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

The figures below come from a whole `signoff run signoff/colvane.toml` of
commit 7d20200 on a clean clone. They are on the schematics of every block
with estimated wire loads and no extracted layout. The loop bench runs the
whole transistor loop at 500 MHz with the logic in it (d_cosim), from the
tap and code that its own DETECT and VERIFY runs chose, loaded through the
register port with release_entry. The logic's reset and its first SETUP
cycles run on the co-simulation wrapper's own clock, and the logic enters
RELEASE on the macro's first clk_div8 edge after 10 ns. A 100 ps phase step
comes at 290 ns, 79.5 ns after the earliest lock that the logic can declare,
and the run ends at 362 ns. locked is the logic's own output, 1 only if lock
was declared and held to the end. The model figures come from the same run
(bench model: the characterisation of every block at the corner, then
`colvane-model sweep`), and so do the logic rows and the mismatch row
(benches logic and pfd_cp). Every row not met stands on signoff/pending with
its reason, and so does every part that is not built yet (the logic's flow,
the jitter and ripple benches, the drawn line, loop_250_ff, the spine's
break-before-make tap change and the layout fault). deterministic_jitter is
met on the schematic line. The specification judges it on the extracted
line, which is not drawn yet.

The faults group of that run caught three of its four faults and failed on
pump_up_gate_long: five of its 20 mismatch samples stepped past the pfd_cp
bench's 300 ps search range and gave no figure. The search now reaches
700 ps in eight trials (commit 4529cf3). With the fault, `signoff sim
signoff/colvane.toml pfd_cp --samples 20` on a patched copy reads 237 to
340 ps in all 20 samples, and the same samples of the faults group on a
clean clone of 4529cf3 read the same. Without it the worst sample is
18.3 ps, as in the whole run.

| Row | Limit | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Status |
|---|---|---|---|---|---|
| lock_tt_transistors (locked, schematic) | 1 | 1 | | | met |
| lock_transistors (locked, schematic) | 1 | 1 | 1 | 1 | met |
| one_period_transistors (periods, schematic) | 1 | 1 | 1 | 1 | met |
| static_phase_error (ps, schematic) | at most 60 | 5.60 | 19.82 | 3.93 | met |
| static_phase_error_mismatch (ps, schematic, 20 samples) | at most 100 | 18.3 | | | met |
| deterministic_jitter (ps pp, schematic line) | at most 8, ss | 0.35 | 0.35 | 0.40 | met on the schematic line |
| power (mW, schematic) | at most 8, tt | 7.62 | 5.79 | 8.97 | met |
| model_agreement (%, model against schematic) | at most 20 | 0.66 | 42.67 | 6.97 | met at tt and ff, open at ss (signoff/pending) |
| lock_range_model (false locks, model) | 0 | 0 | 0 | 0 | met |
| relock_steps_model (failures, model) | 0 | 0 | 0 | 0 | met |
| lock_time (cycles from reset, model) | at most 500 | 250 | 266 | 234 | met |
| bandwidth_low (% of fref, model) | at least 2.5 | 4.93 | 5.70 | 3.37 | met |
| bandwidth_high (% of fref, model) | at most 10 | 6.30 | 7.12 | 5.51 | met |
| logic_bench (failures, logic on the model) | 0 | 0 | | | met |
| logic_no_fit (model) | 1 | 1 | | | met |
| logic_reset (unknown outputs, Icarus) | 0 | 0 | | | met |

The project rows below come from the same run.

| Row | Limit | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Status |
|---|---|---|---|---|---|
| pump_memory (%, schematic) | at most 5 | 4.79 | 1.31 | 1.67 | met |
| lock_error_max (ps, schematic) | at most 60 | 5.78 | 19.98 | 4.11 | met |
| rail_hi_release_above_vtop (mV, schematic) | at least 30 | 72.1 | 68.4 | 75.8 | met (67.95 worst of six mismatch samples at tt) |

The loop bench also reports the figures below, which no row holds.

| Figure | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| Tap and capacitor code | 7, 4 | 4, 1 | 10, 7 |
| First pulse after release | DOWN | DOWN | DOWN |
| Lock declared after release (ns) | 192 | 192 | 224 |
| Soft-mode error before the handover (ps) | -12.4 | -40.5 | -12.5 |
| Largest error from the handover to the step (ps) | -9.3 | -32.0 | -6.3 |
| Settling, transistors and model (cycles) | 1.747, 1.759 | 1.630, 0.934 | 1.818, 1.945 |
| Lock vctrl and vtop (mV) | 1320, 1449 | 1257, 1377 | 1262, 1521 |

The range of the line at each corner and the model's figures are in the
datasheet (doc/datasheet.rst, sections 3 and 4). The delay line's tuning at
tt (doc/plots/tuning_curve.png, from `signoff sim signoff/colvane.toml
delay_line --corner tt_027C_1v80`) gives a cell delay of 157 ps at vtop. The
lock transient (doc/plots/lock_transient.png) is from the first loop bench,
which played the logic by fixed times, and shows the soft acquisition, the
ringing when the pump leaves soft mode, and the response to the phase step.
Both plots are written by scripts/plots.py (`make plots`).

## 3. Commands

The main job runs the whole transistor loop at 500 MHz at the typical corner,
with the SystemVerilog logic in it through ngspice's Icarus co-simulation,
then the model on the same phase step:

    make loop

It characterises the blocks at the corner, runs DETECT and VERIFY on
transistors, then the 362 ns loop run. On one core it took 53 minutes at tt
(40 at ss and 73 at ff, `CORNER=...`) while other simulations shared the
machine, and a machine of the same kind can take twice as long. It prints each figure and each
row of the corner as met or missed. `signoff sim` exits with status 1 when any
row is missed, so `make loop` then ends with make's own `Error 1` line after
the rows: that line means a missed row, named above it, not a broken build. A
bench that could not run says so in its row (not measured) and in its log.

A quick job draws the model's lock map at the typical corner in under a
minute, from the parameter file model/corners/tt_027C_1v80.txt that the
characterisation wrote (`make quick-parameters` writes it again after a
circuit change, in about four minutes):

    make quick

The tests build the measurement library, the logic (Verilated) and the
event-driven model from source, run their unit tests, run
`signoff run signoff/colvane.toml` whole and print the open items:

    make check

Other targets run parts on their own: `make rtl-check` (Verilator lint,
Yosys synthesis check, the Icarus reset test and smoke bench), `make
logic-bench` (the model-closed scenarios), `make test-model`, and `make
model-sweep` or `make model-cases` with MODEL_PARAMS set to a parameter file
that the characterise bench wrote. The build needs g++, make, ngspice (with
its Icarus co-simulation library), Icarus Verilog and Verilator; .ci/run
installs any of them that are missing. scripts/plots.py (`make plots`) needs
Python 3 with matplotlib.

`signoff` is a tool that this project needs: it is installed on the machine
and judges the configuration in signoff/. Only a run whose last line is
SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every failing
item on signoff/pending, with its reason.

## 4. Contents

The repository holds the parts below.

| Path | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the levels delay_line and colvane |
| rtl/ | the control logic in SystemVerilog |
| model/ | the event-driven loop model around the Verilated logic, colvane-model, and the typical corner's parameter file for the quick job (model/corners/, written by `make quick-parameters`) |
| benches/ | one ngspice testbench a block, the characterisation, model, loop and logic benches, the co-simulation wrapper and the behavioural loop |
| src/measure/ | C++ edge and latency measurement library and the colvane-measure tool |
| tests/ | unit tests of the measurement library and the model, the logic's reset test, smoke bench and scenarios, their cases, and the deliberate test bugs of the faults |
| signoff/ | sign-off configuration, the locked limits and the open items |
| scripts/ | plots.py, the generator of the plots in doc/plots/, and parameters_header.sh, which heads the quick job's parameter file |
| doc/ | datasheet, port note, design review, logic, design notes, plots |

The behavioural loop in benches/behavioural_loop.sp (`make behavioural`)
closed the loop on ideal stand-ins before any transistor was drawn. It is a
design aid and never gives a sign-off figure.
