# Charge pump: untrimmed match across the vctrl range

Without a trim, I_dn follows a copy of one unit pair whose midpoint sits about 0.55 V above vbn, near the lock vctrl, so the match is best there and drifts towards both ends of the range. The characterise testbench at tt_027C_1v80 (bias from the line's replica) gives the currents in the table below.

| vctrl (mV) | I_up (uA) | I_dn (uA) | I_up - I_dn, share of the mean |
|---|---|---|---|
| 901 | 27.5 | 25.0 | +9.3 % |
| 1201 | 93.4 | 91.0 | +2.6 % |
| 1301 | 121.1 | 119.7 | +1.2 % |
| 1401 | 145.8 | 151.8 | -4.0 % |

The charge_pump testbench, with its fixed 126 uA tail stand-in, gives -9.7 % at vtop at tt, -17.7 % at ss_125C_1v71 and -5.5 % at ff_n40C_1v89, and +9.6 to +13.0 % at 0.7 V. Near vtop the sources run out of headroom, because the steered node sits about 0.2 V above vctrl behind the join share and the steering gate. At the low end the sources' drain voltage is larger than the copy's and the sinks' is smaller. The budget of the static phase error allows 5 % from rail_lo to vtop, which the pump meets only from about 1.0 to 1.4 V at tt.

Not fixed. The mismatch row is met (35.5 ps worst of 20 samples at 1.3 V), and the static error of the loop is taken at lock. A copy whose midpoint follows vctrl (the idle follower's output instead of a fixed level shift) and wider steering gates would widen the matched range.
