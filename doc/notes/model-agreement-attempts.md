# Model agreement on the 100 ps step: three attempts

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
