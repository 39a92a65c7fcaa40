# Model agreement on the 100 ps step: four attempts

## Failure

model_agreement compares the settling of the model and of the transistor
loop after the loop bench's 100 ps phase step at 500 MHz. Before this work
the transistor loop's first edge moved 41.6 ps at ss against the model's
21.6 ps, the pump carried charge from one pulse into the next cycles, and the
figure was a fit that kept two points (298 % at ss, 23.8 % at tt).

## Attempt 1: the line's lag

The pump was reworked so that a pulse leaves no charge for later cycles
(pump_memory row), and the model took the lag of vbp behind vctrl
(line_lag_ps, 987 / 1374 / 666 ps at tt / ss / ff from the line_lag deck).
A lag can only make the first edge move less than the static table says, and
the line bench (doc/notes/line-vctrl-step.md) showed that the first edge's
excess comes from the longer gap before the stepped edge instead. The
settling figure of that attempt summed |e_n - e_inf| over 30 edges, which is
the step itself for any loop gain (doc/notes/model-settling-figure.md).

## Attempt 2: instant share and gap gain, one gap gain for every delay

The model took the line's instant share f and the gap gain g from the same
deck, and the figure moved to the residual phase. With g applied at every tap
and frequency the ss sweep gave bandwidth_max_pct 21.1 % at taps 8 to 10,
where the cells run far from their swing limit, and the tt first edge came
out at 46.5 ps against the transistors' 32.7 ps
(doc/notes/model-line-first-edge.md).

## Attempt 3: gap gain with the cell's settling, residual of the passed charge, pulse gain

The gap gain now falls as exp(-T / 2d) with the half period over the cell's
delay, the figure takes the residual of the charge that the 30 edges pass
(the model passed 88.7 to 98.7 ps of the step, the transistors 86 to 92 ps),
and the pump deck gives the charge of a 100 ps PFD pulse over the DC current
(pump_pulse_gain, 0.998 at tt and 1.002 at ss with vctrl held). The loop
bench of commit cb2c233 (the repaired pump with the shaped reference and the
new handover), read by `colvane-model agree` of commit 574486f with the
characterisation of the same circuits, gave the figures below.

| Corner | Transistor e_1 to e_6 (ps) | Model e_1 to e_6 (ps) | S transistor / model (cycles) | settling_error_pct |
|---|---|---|---|---|
| tt_027C_1v80 | 35.8, 20.9, 13.7, 8.3, 5.1, 3.1 | 35.6, 18.3, 12.9, 8.5, 5.5, 3.6 | 1.747 / 1.759 | 0.66 |
| ss_125C_1v71 | 42.4, 15.7, 8.6, 5.3, 4.0, 3.0 | 64.7, 7.8, 8.3, 5.2, 3.3, 2.1 | 1.630 / 0.938 | 42.4 |
| ff_n40C_1v89 | 29.9, 23.6, 14.8, 9.0, 5.3, 3.1 | 31.5, 23.3, 15.5, 10.1, 6.5, 4.2 | 1.818 / 1.939 | 6.65 |

The ff row took pump_pulse_gain as 1.000 before the deck had measured it
there. The whole `signoff run` of commit 7d20200, with every parameter from
its own characterisation, gave 0.66 % at tt, 42.67 % at ss and 6.97 % at ff.

At ss the model misses in three ways at once. Its first edge is 64.7 ps
against 42.4 ps, so its gap gain at the ss lock (cells at about 300 ps,
taken from the deck's g at 1293.7 mV by the settling law) is too large or its
own first correction too large. Its tail decays at 0.62 a cycle against the
transistors' 0.74, so its loop gain is about 1.45 times the transistors'.
Its settled error is -1.4 ps against -19.8 ps. The pump_memory bench on a
real loop capacitor shows where part of the gain goes: the slope of a PFD
pulse's charge from 50 to 200 ps is 67 to 72 uA at ss against 87 uA of DC
current, and at tt it falls from 108 to 77 uA between code 7 and code 0, so
the steered nodes share each pulse's charge with vctrl in proportion to the
loop capacitance. The pump deck of the characterisation holds vctrl with a
source and so reads no such loss. A node capacitance for the model, taken
from a pump deck with the real loop capacitor at two codes, is the next
step.

## Attempt 4: the ringing of the macro's ground under the receivers

The loop bench of the whole run of commit daaee7c (extracted line, supply
network) gave 15.04 % at tt, 45.21 % at ss and 69.24 % at ff. Its transistor
loop passed 61.0, 59.7 and 68.3 ps of the step in 30 edges, where the model
passed 95.0, 94.9 and 98.9 ps. A loop whose pump integrates the PFD's pulses
passes the whole step for any loop gain, so the transistor loop's PFD did not
turn the skew of its pins into pulse width one for one.

The kept records of that run (ref_in, spine_fb, UP, DN and vctrl of each
corner) were read cycle by cycle after the step. vctrl was averaged over the
last 0.9 ns before each reference edge, because against the board's ground it
rings by 373 mV (tt) and 456 mV (ff) peak to peak within a locked cycle. The
table below gives the fits over cycles 2 to 8 and the step's own pulse.

| Corner | UP less DN width over pin skew, settling | The same, step pulse | vctrl step per ps of UP less DN width (mV/ps) | Model I/C (mV/ps) |
|---|---|---|---|---|
| tt_027C_1v80 | 1.37 | 0.91 | 0.129 | 0.133 |
| ss_125C_1v71 | 1.14 | 0.92 | 0.117 | 0.122 |
| ff_n40C_1v89 | 1.30 | 1.07 | 0.114 | 0.099 |

The pump's charge per ps of pulse width therefore matches the model within
4 % at tt and ss, and the charge shared with the steered nodes, the next step
named after attempt 3, is not what the model misses on this run. The PFD's
width per ps of skew is. The note Loop supply network and the sources of
deterministic jitter at ss (section Network) states that the spine load, the
reference source and the logic's drivers return through the package, so that
the macro's ground rings near 5 GHz at each edge. The receivers compare
ref_in and spine_fb, which are driven against the board's ground, with the
macro's own rails, so the ringing that the first edge launches moves the
second receiver's switching.

The characterisation's pfd deck of each corner was run again with the spine
source moved by -100 to +20 ps, once as kept and once fed through
the bench's supply network with its spine load on the board's ground (out
folder build/agree4_pfd). The gains of UP less DN width over the pin skew
are given in the table below.

| Corner | Ideal supply, fb 20 ps late | Ideal supply, fb 100 ps early | Network, fb 20 ps late | Network, fb 100 ps early |
|---|---|---|---|---|
| tt_027C_1v80 | 1.05 | 1.02 | 1.25 | 0.93 |
| ss_125C_1v71 | 1.04 | 1.02 | 1.12 | 0.95 |
| ff_n40C_1v89 | 1.05 | 1.01 | 1.47 | 0.91 |

A PFD term with these gains (the first side's pulse longer by (k - 1) x for a
skew x, k taken for fb late or early about the model's own lock skew) gave
`agree` figures of 6.2 % at ff, 43.0 % at tt and 60.8 % at ss on the kept
records. Against the same vctrl readings the transistor latency moved by
1.25 ps/mV at tt and 1.28 ps/mV at ss, where the model's moves by 1.7 to
2.0 ps/mV (and the transistor latency by 1.73 ps/mV at tt once the ringing is
removed, below), so the ringing also changes the latency read at spine_fb per
mV of vctrl, and no block deck measures that. The term was not kept, and no
parameter was added.

The kept loop deck of each corner was then run again in ngspice, unchanged
except that the two spine load capacitors return to the macro's vss instead
of the board's ground (out folders build/agree4_spine_vss_CORNER, about 35
minutes a corner on one thread). The logic followed the same sequence (lock
at 210.5, 210.7 and 242.4 ns at tt, ss and ff), vctrl then rings by 32, 31
and 30 mV peak to peak, and the UP less DN width follows the pin skew at 0.99,
0.98 and 1.03. `colvane-model agree` of the unchanged model, with the
parameters of the same run, gave the figures below.

| Corner | Transistor e_1 to e_6 (ps) | Model e_1 to e_6 (ps) | Passed transistor / model (ps) | S transistor / model (cycles) | settling_error_pct |
|---|---|---|---|---|---|
| tt_027C_1v80 | 29.6, 19.2, 13.7, 9.2, 6.3, 4.2 | 30.6, 19.3, 14.3, 10.0, 6.8, 4.6 | 89.0 / 94.6 | 2.005 / 2.116 | 5.54 |
| ss_125C_1v71 | 34.1, 14.7, 9.9, 6.5, 5.0, 3.9 | 51.3, 9.3, 10.0, 7.2, 5.1, 3.6 | 83.1 / 94.5 | 2.062 / 1.647 | 20.11 |
| ff_n40C_1v89 | 24.8, 20.2, 13.2, 8.9, 5.8, 3.6 | 24.4, 19.0, 14.1, 10.5, 7.9, 5.8 | 83.3 / 98.6 | 2.095 / 2.925 | 39.61 |

On the same records `colvane-measure latency` over the last 40 ns gave
static phase errors of -3.74, -9.37 and +4.71 ps at tt, ss and ff (0.29,
1.08 and 3.43 ps on the bench) and dj_pp_ps 1.59, 1.69 and 1.59 (2.05, 1.55
and 1.62 ps).

The model therefore follows the transistor loop at tt once the spine's load
current stays on the chip, and most of the miss comes from the ringing of the
macro's ground, which the model does not have. The spine is the fabric's
clock spine on the same die, so its load returns through the chip's ground
rather than the board's. Smaller misses remain at ss (20.11 % against the
limit of 20 %) and ff (39.61 %). On these records the vctrl step per ps of
pulse width is 0.104, 0.123 and 0.107 mV/ps at ss, tt and ff, against the
model's I/C of 0.122, 0.133 and 0.099 (ratios 0.86, 0.93 and 1.08). With
pump_pulse_gain set to those ratios the same records give 0.75 % at ss,
16.9 % at tt and 25.2 % at ff. The ratios are read from the transistor loop,
so they are no parameters, but they point at the charge of a pulse at the
loop's own code and capacitor, which the pump deck of the characterisation
does not see with vctrl held by a source (the pump_memory bench reads a slope
of 67 to 72 uA against 87 uA of DC current at ss). At ff the transistor tail
decays by 0.65 a cycle against the model's 0.745, and the settled errors
are +4.65 and -8.23 ps, so the model's loop gain there is still low after
that correction (a pulse gain of 1.2 gives 6.7 %).

The next steps are the return of the spine load in the loop bench, and a
pump deck on the real loop capacitor at the loop's code for pump_pulse_gain.
The model was not changed, so the model bench was not run again.
