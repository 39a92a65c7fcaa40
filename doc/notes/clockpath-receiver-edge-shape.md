# Receivers: the fb receiver sees a different edge

The ref and aux receivers are driven from the pin through 100 ohm with 100 ps edges, and the fb receiver from spine_fb, whose edge comes from the spine driver. With equal loads the three delays still differed by 6 to 7 ps on the rising edge at tt.

A CMOS receiver's delay, taken between the 50% points, grows by about 0.2 ps for every ps added to its input edge, whatever its sizing or switching point. The spine edge is made on chip and follows the process, while the pin edge does not, so the difference moves from about +10 ps at ss to about -1 ps at ff with a spine driver sized for the spine delay alone.

The spine driver was made stronger (20-80 rise near 50 ps at tt), which brings the largest difference to about 2 ps at tt and about 6 ps at ss and ff. The remaining spread comes from the corner dependence of the spine edge and cannot be removed by loads alone. A dummy load on fb can trim the offset at one corner only.
