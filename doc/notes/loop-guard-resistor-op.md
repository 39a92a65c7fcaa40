# Loop: VERIFY run stopped at its first time point

A VERIFY run of the whole macro at tt stopped with "Timestep too small" at the
initial time point, while the same deck with another select code had run.

Cause: the operating point had converged to a false solution in which the
edge detector's guard resistors (res_xhigh_po) sat near -1e15 V. The same
model fell into a negative-resistance solution in a rail_detect mismatch run.

Fix: the guard resistors were moved to res_high_po, which has not shown the
fault in any run since. Its body capacitance is larger, so at equal resistance
t_gv grew from 112.5 to 132.5 ps at tt. The lengths were cut to 19 um and
11 um to bring the guards back near their earlier values.
