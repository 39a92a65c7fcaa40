# Loop: replica-bias servo oscillating with the loop

The replica-bias servo was a differential pair with a 200 fF MIM capacitor on its output,
followed by an NMOS that pulled vbp against a diode of a quarter tail. The diode sees the
gates of all eleven tails (about 2 pF), so vbp was a second pole of about 7 ns behind the
amplifier's own, and the servo needed 27 to 31 ns to settle. That is the same range as the
loop's time constant, and at ss_125C_1v71 the loop oscillated with the servo, as the held-node
runs of the loop deck showed.

The servo is now a single stage. The pair's two diode loads are mirrored onto vbp, one side
sourcing and the other sinking through an NMOS mirror, so vbp is the servo's only slow pole
and its high impedance sets the gain. Mirror gains of 2 and 3 rang with the inner poles (60 %
overshoot at 2, ringing for more than 30 ns at 3). A gain of 1 with a tail of 1.5 times the
reference current settles with about 10 % overshoot. The vbp diode and the second stage are removed.

The figures of the replica_bias testbench are listed below (vbp settling is to 2 mV after a
50 mV step of vctrl below vtop).

| Corner | vbp settling before (ns) | vbp settling now (ns) | worst rep error now (mV) |
|--------|--------------------------|-----------------------|--------------------------|
| tt_027C_1v80 | 27.2 | 1.15 | 8.1 |
| ss_125C_1v71 | 31.2 | 1.58 | 12.8 |
| ff_n40C_1v89 | 18.1 | 0.86 | 6.1 |

The loop deck at ss with this servo and the old pump (same presets, run to 306 ns) gave
dj_pp_ps = 0.54 in the final window, against 120.5 before, with vctrl at 1219.6 mV. The soft
error (-78.3 ps) and the handover excursion (+92.7 ps) were still those of the pump.

With this servo and a reworked pump (held back, doc/notes/pump-rework-mismatch.md), the loop
bench at ss (signoff sim, tap 3, code 0) locked with dj_pp_ps = 0.681, and at tt with 0.77. After
the 100 ps step the transistor loop was back within 10 ps by the third edge, and at tt it settled
with a time constant of 2.13 cycles against the model's 3.12 (settling_error_pct 46.54 against
20), so the prompt vbp path raises the loop gain above what the model takes from its block
benches.
