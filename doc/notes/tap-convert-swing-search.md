# Tap converter: swing search short of the limit at ss

With the biased converters on the taps, the characterisation failed at ss_125C_1v71 with "the swing search at 500 MHz did not bracket the limit". The line now keeps tap 10's swing above three quarters of full swing down to a lower vctrl, so the margin still grew from 1200 to 1164 mV, where the four runs of the search ended. The same search had crossed zero near 1214 mV with the old converters.

The limit lies between 1128 and 1138 mV, where t_slow(500 MHz) is 371 ps against 311 ps before. That run took eight search steps in place of four (SLOW_STEPS in benches/characterise.sh) in a scratch copy of the tree. The project's search still needs the extra steps, or a wider first step, to characterise ss.
