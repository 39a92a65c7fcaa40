# Loop: ringing after the pump leaves soft mode

When soft falls and the pump goes to full current, vctrl of the tt loop
(500 MHz, tap 6) steps down by about 30 mV at once (doc/plots/lock_transient.png),
so the latency swings from -42 ps to +57 ps within four cycles. It then rings
with a period of about six reference cycles, decays to about 4 ps of
amplitude and stays there. That sets most of the 9.0 ps of peak-to-peak
latency in the final window of the signoff run at tt.

The loop gain measured in soft mode is about 0.07 a cycle, so about 0.29 at
full current, which on its own gives a well-damped first-order response. A
run with the pump current cut by a quarter (Xpc of 13 um in place of 18 um)
gave 10.3 ps peak to peak against 8.8 ps, so the loop gain alone is not the
cause. Two sources of the disturbance and the extra phase are suspected, and
neither has been isolated by a run yet: the pump's soft switches, which move
the gates of three source and three sink units at once, and the bias, since
vbp follows vctrl through the replica servo and the vbp diode in about 27 ns
against a loop time constant of about 7 ns.

The same signoff run at ss (tap 3) and ff (tap 10) rings with 120 ps and
20.1 ps peak to peak in the final window, so the loop bench does not count
their lock as held.

Not fixed yet. The fixes to try are a soft-to-full change that leaves the
units' gate nodes undisturbed, and a faster vbp path (more current in the vbp
diode and a wider servo bandwidth), so that the bias settles well inside one
loop time constant.

The element was found by runs in which each servo's output was held (doc/notes/loop-oscillation-diagnosis.md): the replica-bias servo, whose second pole lay near the loop's own time constant. The servo is now one stage (doc/notes/loop-oscillation-replica-servo.md), and the pump's units stay on in soft mode (doc/notes/loop-oscillation-pump-handover.md).
