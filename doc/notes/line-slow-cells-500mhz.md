# Line loses amplitude at 500 MHz in the lower part of the range

At 500 MHz the ten-cell line stops carrying edges once the cell delay passes about a sixth of the period. The output of a symmetric-load cell settles with a time constant of about 1.45 times its delay, so at 330 ps it reaches only 80 % of its swing in the 1 ns half period, and the low-current gain of the cell cannot restore it. Below that point tap 10 loses swing and edges are swallowed. The last good 500 MHz points are 1.05 V (334 ps) at tt, 1.17 V (339 ps) at ss_125C_1v71 and 0.97 V (308 ps) at ff_n40C_1v89.

The range figures are therefore taken where they apply. t_max is measured at 250 MHz, where tt and ff need it, and the 500 MHz tuning curve ends at the last good point, printed as v_slow_500_mv and t_slow_500_ps. This is not a fix for ss at 500 MHz. There tap 3 may need up to (4 t_min + t_gv)/3, about 380 ps with t_min = 245 ps, while the line runs only to 339 ps. Closing it needs a faster cell at ss together with more low-current gain in the cell.
