# Characterisation: a dc sweep loses the rail detectors' hysteresis

The first bias deck found the rail thresholds with dc sweeps of vctrl in both directions,
expecting each point to start from the one before. Run through signoff sim at tt_027C_1v80,
it gave a rail_lo trip of 935.7 mV and a release of 934.7 mV, and a rail_hi trip equal to its
release, so no hysteresis at all. The same deck run without the sign-off's ngspice
initialisation gave 935.5 and 945.5 mV. Under the sign-off's `ngbehavior=hsa` each dc point is
solved afresh, so the bistable detector settles on either branch, and each point costs a full
operating point (about 0.17 s, three minutes for the four sweeps).

The deck now places a 40 mV window around each threshold by a bisection of operating points
and ramps vctrl through each window at 10 mV/us in one transient, down and up through
rail_lo, then up and down through rail_hi, as the rail_detect bench does. At tt this gives
934.0, 947.0, 1531.2 and 1519.7 mV, against 934.6, 946.9, 1531.3 and 1519.7 mV from the
rail_detect bench.
