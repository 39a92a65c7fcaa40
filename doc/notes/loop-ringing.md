# Loop: ringing after the pump leaves soft mode

When soft falls and the pump goes to full current, the latency of the tt loop
(500 MHz, tap 6) swings from -42 ps to +57 ps within four cycles and then
rings with a period of about six reference cycles. The ringing decays to
about 4 ps of amplitude and stays there, which sets most of the 8.8 ps of
peak-to-peak latency in the final window.

The loop gain measured in soft mode is about 0.07 a cycle, so about 0.29 at
full current, which on its own gives a well-damped first-order response. The
extra phase comes from the bias: vbp follows vctrl through the replica servo
and the vbp diode, which settle in about 27 ns against a loop time constant of
about 7 ns. A run with the pump current cut by a quarter (Xpc of 13 um in
place of 18 um) gave 10.3 ps peak to peak against 8.8 ps, so the loop gain
alone is not the cause.

Not fixed yet. The fix to try is a faster vbp path (more current in the vbp
diode and a wider servo bandwidth), so that the bias settles well inside one
loop time constant, and a soft-to-full change that is spread over a few
cycles.
