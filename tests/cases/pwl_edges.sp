pwl_edges   Two piecewise-linear clocks written by wrdata
* ---------------------------------------------------------------------------
* pwl_edges.sp   Source of the reader's ngspice-format test case
* ---------------------------------------------------------------------------
* Run from tests/cases: ngspice -b pwl_edges.sp
* v(ref) crosses 0.9 V rising at 0.35, 2.35 and 4.35 ns and falling at 1.40
* and 3.40 ns. v(spine) has 250 ps edges and crosses 0.9 V rising at 2.475
* and 4.475 ns, 2.125 ns after v(ref).

vref   ref   0  pwl(0 0  0.3n 0    0.4n 1.8  1.3n 1.8  1.5n 0
+                 2.3n 0 2.4n 1.8  3.3n 1.8  3.5n 0    4.3n 0  4.4n 1.8  6n 1.8)
vspine spine 0  pwl(0 0  2.35n 0   2.6n 1.8  3.4n 1.8  3.65n 0
+                 4.35n 0 4.6n 1.8 5.4n 1.8  5.65n 0   6n 0)
rref   ref   0  10k
rspine spine 0  10k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n 6n
wrdata pwl_edges.txt v(ref) v(spine)
.endc
.end
