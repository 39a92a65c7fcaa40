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

RESULTS_TABLE

## 3. Commands

The main job runs the whole transistor loop at 500 MHz at the typical corner:

    make loop

The tests build the measurement library, run its unit tests, run
`signoff run signoff/colvane.toml` whole and print the open items:

    make check

`signoff` is a tool that this project needs: it is installed on the machine
and judges the configuration in signoff/. Only a run whose last line is
SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every failing
item on signoff/pending, with its reason.

## 4. Contents

The repository holds the parts below.

| Path | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the levels delay_line and colvane |
| benches/ | one ngspice testbench a block, the loop bench script and the behavioural loop |
| src/measure/ | C++ edge and latency measurement library and the colvane-measure tool |
| tests/ | unit tests of the measurement library and their cases |
| signoff/ | sign-off configuration, the locked limits and the open items |
| doc/ | port note, design review, design notes |
