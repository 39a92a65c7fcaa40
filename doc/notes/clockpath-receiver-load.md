# Receivers: the line input is a 33 fF load

The line input presents 33 fF at its input, because its complement path passes the clock through a transmission gate into a 6 um inverter. With the start gate (12.5 fF), an edge detector input (3 to 4 fF), a 15 fF route and the dummies that equalise the receivers, each receiver drives about 65 fF.

The receiver was sized for that load (final stage 8/20 um), and its delay is 98 to 108 ps at tt, against 80 ps. The three receivers draw 0.6 mW at 500 MHz, against 0.5 mW, most of it in charging the loads. A smaller line input stage would bring both back within budget.
