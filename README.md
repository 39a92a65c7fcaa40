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

The figures below come from one whole `signoff run signoff/colvane.toml`
(bench loop) on the schematics of every block, with estimated wire loads and
no extracted layout. The loop runs at 500 MHz from the SETUP presets, with a
100 ps phase step on the reference. Every row not met yet stands on
signoff/pending with its reason, and so does every part that is not built
yet (the model, the logic and its flow, the jitter and mismatch benches, the
drawn line and the four faults).

The loop bench counts a lock as reached and held (locked = 1) when the
audits, read as the logic reads them, are good four times in a row before
the pump leaves soft mode and stay good after, the latency is one period
before the phase step and in the final 40 ns, and the latency's peak-to-peak
spread in that final window is at most 20 ps.

| Row | Limit | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Status |
|---|---|---|---|---|---|
| lock_tt_transistors (locked) | 1 | 1 | | | met at tt |
| lock_transistors (locked) | 1 | 1 | 0 | 0 | open: rings after soft mode at ss and ff |
| one_period_transistors (periods) | 1 | 1 | 1 | 1 | met |
| static_phase_error (ps) | at most 60 | 19.9 | 19.4 | 4.1 | met |
| deterministic_jitter (ps pp) | at most 8, ss | 9.0 | 120.3 | 20.1 | open: ringing, and the line is not drawn |
| power (mW) | at most 8, tt | 6.17 | 4.72 | 7.77 | met at tt |
| model_agreement, rows of the model, logic, flow, jitter, mismatch | | | | | open: parts not built |

The loop bench also reports the figures below, which no row holds.

| Figure | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| Tap chosen by DETECT and VERIFY | 6 | 3 | 10 |
| Capacitor code | 3 | 0 | 7 |
| First pulse after release | DOWN | DOWN | DOWN |
| Lock vctrl (mV) | 1300 | 1218 | 1294 |
| vtop (mV) | 1449 | 1377 | 1521 |
| Lock declared after release (ns) | 127.5 | 127.5 | 159.5 |

The delay line's tuning at tt (doc/plots/tuning_curve.png, from
`signoff sim signoff/colvane.toml delay_line --corner tt_027C_1v80`) gives a
cell delay of 157 ps at vtop. The lock transient at tt
(doc/plots/lock_transient.png, from the same signoff run's loop bench) shows
the soft acquisition, the ringing when the pump leaves soft mode, and the
response to the phase step. Both plots are written by scripts/plots.py
(`make plots`).

## 3. Commands

The main job runs the whole transistor loop at 500 MHz at the typical corner,
with the SystemVerilog logic in it through ngspice's Icarus co-simulation:

    make loop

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
| model/ | the event-driven loop model around the Verilated logic, and colvane-model |
| benches/ | one ngspice testbench a block, the characterisation, model, loop and logic benches, the co-simulation wrapper and the behavioural loop |
| src/measure/ | C++ edge and latency measurement library and the colvane-measure tool |
| tests/ | unit tests of the measurement library and the model, the logic's reset test, smoke bench and scenarios, their cases, and the deliberate test bugs of the faults |
| signoff/ | sign-off configuration, the locked limits and the open items |
| scripts/plots.py | generator of the plots in doc/plots/ |
| doc/ | datasheet, port note, design review, logic, design notes, plots |

The behavioural loop in benches/behavioural_loop.sp (`make behavioural`)
closed the loop on ideal stand-ins before any transistor was drawn. It is a
design aid and never gives a sign-off figure.
