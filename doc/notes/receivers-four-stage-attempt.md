# Receivers: a four-stage receiver equalised them but cost range

With equal loads the three receivers still differed by 5.8 ps at ss_125C_1v71 and 5.5 ps at ff_n40C_1v89 (in_buffer bench), because the first stage (2/5 um) drove the output stage at a fan-out of 4 and took 50 to 70 ps. Its output moved while the input was still in its upper half, so the receiver's delay followed the input edge's shape at about 0.4 ps for each ps of 20-80 % edge. The spine edge's shape follows the process (42 ps at ff, 67 ps at ss), while the pin edge is a fixed ramp.

A four-stage receiver was run, in which an lvt input stage (4/17.5 um) drives a 0.8/2 um stage and switches within about 15 ps of the input crossing. The in_buffer bench gave 2.39, 2.46 and 2.86 ps at tt, ss and ff (signoff sim in_buffer at each corner), within the 3 ps of the review. Each receiver became 55 to 75 ps slower and the three drew 0.1 mA more. Two other fixes were run and dropped: a 10 kohm series input resistor (6.9 ps between corners, 95 ps slower) and a dummy receiver input on spine_fb (the ss rise moved out by 1.5 ps).

The four-stage receiver was not taken into the macro. t_in enters the fixed delay t_f, and its 60 to 77 ps would put tap 4 at ss over a period at 500 MHz (t_f + 4 t_min + t_gv about 2060 ps against 2000 with the biased tap converters), which is the critical case of the range. The receivers stay as they were, and R7 stays open. A receiver that is fast and insensitive to the edge shape at once (a larger input stage driving a light load, at the cost of power) is the next try.
