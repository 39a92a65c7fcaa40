# Rail detector: trapezoidal ringing in the kick measurement

The kick was first taken as the detector's pin current integrated over a short window
around each trip, less the ramp's charging current. With a 20 ns maximum step the pin
current and the output rang from step to step after each snap, and the low kick read
anywhere from -1.2 fC to +1.0 fC as the window and step changed.

The testbench now integrates the pin current between the two crossings of the middle of
each hysteresis band, where vctrl passes the same level once each way and the ramp's own
charge cancels. The sweep that yields the thresholds and the kick runs with a 2 ns step.
Both kicks are then below 0.2 fC at every corner, under 0.5 mV on the smallest loop
capacitance.
