# Rail detector: constant-gm reference with its units in triode

The first cut of the constant-gm reference behind rail_lo used a 2/2 um PMOS mirror and a
single 1.68 um wide NMOS against one 0.42 um load copy. Operating points of the reference
alone at tt, ss and ff gave 931, 965 and 862 mV, close to the aim, but the mirror needed
about 1.6 V of gate drive and held its gate at 0.20 V (0.33 V at ff_n40C_1v89). The wide
device sat in triode with 0.1 V across it, so the loop did not set a transconductance.

With an lvt mirror the wide device saturated and the reference moved to 924, 1064 and
831 mV, far above the window at ss. The kit scales each corner's threshold shift by a width
term, so devices of different widths shift by different amounts at ss and ff, and the loop
amplifies the difference. Both sides of the loop are now built from units of one width
(w = 1 um, l = 1 um), and the lvt 4/2 um mirror leaves gm_d near 0.9 V at tt.
