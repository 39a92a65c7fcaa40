# Spine driver: four stages were slower than two

A four-stage taper from a 4 fF input took 242 ps from the mux output to spine_fb, against 200 ps. The mux output has slow edges (60 to 100 ps), and the small first stage turned each slow edge into a slow edge of its own, so every stage added a ramp-limited delay.

Two stages with a larger input stage give 194 ps with a 13 fF input. The stage was later enlarged to 18 fF, with a stronger final stage for receiver matching, which gives 201 ps and adds about 7 ps to the mux.
