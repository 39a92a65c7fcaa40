# Characterisation: the latency formula missed the first cell and the 500 MHz line

The parameter file took t_in_ps to the line's input and the cell table at 250 MHz, so tap k
came t_in_ps + k cell_delay_ps after ref_in. At ss_125C_1v71, vtop and 500 MHz the path deck
measured tap 3's latency at 1782.4 ps, while that sum gave 1882.6 ps, and the model rejected tap 3
there. The first cell, driven by line_input, takes 179 ps against 243 ps for a regular cell, and
the line runs 2 to 6 % faster at 500 MHz than at 250 MHz at the same vctrl (383.8 against
359.9 ps at the 500 MHz swing limit at tt).

t_in_ps is now ref_in to tap 1 less one regular cell at vtop and 500 MHz, and the line deck adds
a 500 MHz table on the 250 MHz table's points down to the 500 MHz swing limit. The model takes
a cell's delay linear in frequency between the two tables. The characterisation runs at the
three corners now give tap 3's latency from the file within 5 to 10 ps of the path deck
(1777.0 against 1782.4 ps at ss, 1284.8 against 1294.4 ps at tt). The rest is the second and
third cells, which run a few picoseconds slower than the cells further down the line.
