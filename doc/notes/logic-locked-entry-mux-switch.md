# Locked entry after reset: sel moved on the edge on which startb rose

SETUP loads TAP and CODE in each of its cycles under an entry bit, but after
a reset the fields reach the sequencer on the same clk_div8 edge on which
the first SETUP ends. With locked_entry written during reset, the first
version of the entry therefore switched sel from tap 7 to the preset tap
and raised startb on one edge. `colvane-model agree --start locked` on the
linear parameter set (tests/cases/model/linear.txt, 500 MHz, tap 6, code 3,
vctrl preset at its lock point of 1383.33 mV, synthetic record) stopped
with "the loop left LOCKED 17 reference cycles after the entry". The edge
launched before the entry still leaves through tap 7, which at that vctrl
takes 900 + 7 x 183.3 = 2183 ps, so its fb edge reaches the PFD after startb
has risen and is taken as the first comparison. release_entry has the same
timing after reset, but its quarter-current RELEASE absorbs the disturbance
before any lock is declared.

Fixed in the sequencer: under locked_entry SETUP leaves only once sel and
cap already hold the presets, which adds one cycle to the first SETUP after
a reset when the presets differ from the reset tap and code, and none after
a restart or a loss. With the fix the same command gives the linear set's
first-order response (first error 37.51 ps against 37.5 ps, settling 1.665
cycles). The loop bench's wrapper waits for the same condition before it
hands the logic to clk_div8 at ENTRY = 2. release_entry keeps its timing,
since the wrapper's release-entry runs depend on it.
