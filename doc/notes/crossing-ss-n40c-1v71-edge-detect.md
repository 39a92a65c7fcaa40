# Crossing ss_n40C_1v71: the edge detector's audit latch misses the long run

`signoff sim crossings/crossings.toml edge_detect --corner ss_n40C_1v71` (ss
devices, -40 C, 1.71 V, res and cap high, schematic) exited with status 1.
In the bench's long run (200 ps cells from 250 ps, tap 7, fb 300 ps early)
d_audit stayed low, at 0.7 uV at 10.5 ns, so the measure of tco_audit found no
edge. ngspice reported "vector tran1.tco_audit is not available", and the
bench then printed tco_audit_ps = -1e9 and "a measurement
failed or a check did not hold". Every other capture held: d1 to d10 and
d_verify were high at 10.5 ns and every latch cleared by 12.8 ns.

The flip-point sweeps of the same run give t_gv = 152.5 ps and t_ga = 317.5 ps.
The audit guard is a small inverter driving a sky130_fd_pr__res_xhigh_po
resistor, whose resistance is highest at its high corner and at -40 C. At
ss_125C_1v71 the same guard gives t_ga = 292.5 ps (design review, results
table). At this crossing t_ga is longer than the 300 ps lead of fb in the long
run, so the audit latch does not take that edge. t_gv is also 2.5 ps above the
80 to 150 ps window that the design review sets for the VERIFY guard (item R4),
with flip points found to 5 ps.

No circuit or bench was changed. The guard's spread from ss and -40 C with res
high is open.
