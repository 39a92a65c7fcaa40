glitch_spine   A spine with a runt and a short pulse, written by wrdata
* ---------------------------------------------------------------------------
* glitch_spine.sp   Source of the pulse command's ngspice-format test case
* ---------------------------------------------------------------------------
* Run from tests/cases: ngspice -b glitch_spine.sp
* v(spine) has 100 ps edges at 500 MHz and crosses 0.9 V rising at 0.55,
* 2.55, 4.55, 6.55, 7.15 and 8.55 ns and falling at 1.55, 3.55, 5.55, 6.85,
* 7.55 and 9.55 ns. A runt peaks at 1.2 V and crosses 0.9 V at 4.075 and
* 4.125 ns. The rise at 7.15 ns is 0.3 T after the high pulse before it.
* v(sel3) and v(sel4) rise three times between them.

vspine spine 0 pwl(0 0  0.5n 0  0.6n 1.8  1.5n 1.8  1.6n 0  2.5n 0  2.6n 1.8
+                  3.5n 1.8  3.6n 0  4.0n 0  4.1n 1.2  4.2n 0  4.5n 0  4.6n 1.8
+                  5.5n 1.8  5.6n 0  6.5n 0  6.6n 1.8  6.8n 1.8  6.9n 0  7.1n 0
+                  7.2n 1.8  7.5n 1.8  7.6n 0  8.5n 0  8.6n 1.8  9.5n 1.8  9.6n 0
+                  10n 0)
vsel3  sel3  0 pwl(0 1.8  2.95n 1.8  3.05n 0  4.95n 0  5.05n 1.8  10n 1.8)
vsel4  sel4  0 pwl(0 0  2.95n 0  3.05n 1.8  4.95n 1.8  5.05n 0  6.95n 0  7.05n 1.8  10n 1.8)
rspine spine 0 10k
rsel3  sel3  0 10k
rsel4  sel4  0 10k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n 10n
wrdata glitch_spine.txt v(spine) v(sel3) v(sel4)
.endc
.end
