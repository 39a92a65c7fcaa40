# Logic bench: below the range, the loop restarted by rail_hi and never raised no_fit

At 100 MHz on the bench's slow-corner-like set (tests/cases/logic/slow.txt, hand-written), each soft DOWN pulse of the first cycles lasts about 6.5 ns and lowers vctrl by about 170 mV. vctrl passed the rail_lo trip within five cycles and fell on below it, until an edge met a cell slower than t_slow and died. With no fb edge UP stayed on, and vctrl ran to the top rail. rail_lo was high for only two reference cycles, so the loss came by rail_hi, which records no tap, and no_fit never rose (scenario no_fit_below_slow). The same happened on tap 4 at 250 MHz on the typical set (scenario rail_lo_record): the edges died before rail_lo was held for two clk_div8 cycles.

Fix, in two parts. The start gate now takes rail_lo as well as startb, and holds the PFD in reset while rail_lo is high, so vctrl stops near the trip and rail_lo stays high until the logic restarts the sequence (circuits/start_gate.sp, doc/port_note.rst). The model follows, with rail_lo answering rail_lo_delay_ps after vctrl crosses the trip. During that delay vctrl runs on past the trip, and on the typical set with a 500 ps delay the edges then died and the audit lost the lock inside the rails' blanking, so the sequencer still made no record. A loss by the audit or by rail_hi while the synchronised rail_lo is high now records the tap too (rtl/colvane_sequencer.sv). The logic bench then met all 28 scenarios on the hand-written sets with rail_lo delays of 1 ps to 3 ns; at 6 ns rail_lo_record misses again, so the low comparator must answer within about 3 ns.
