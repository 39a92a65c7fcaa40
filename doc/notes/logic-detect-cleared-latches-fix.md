# Logic: DETECT read cleared latches; release_entry ran on stale presets

The model's cold starts ended in no_fit at every frequency. DETECT raised arm
for its first cycle only, the edge detector cleared its latches half a
reference period after arm fell, and the decision at the end of the third
cycle read the second synchroniser stage after the clear. VERIFY and the
audits decide one cycle after arm falls and were not affected. The Icarus
smoke bench held d constant and so could not show it. Fix: DETECT keeps arm
high for its first two cycles.

A release_entry start right after reset ran on the reset tap and code,
because CTRL crossed in two stages and TAP and CODE in four. Fix: every
field of the register port crosses as one word through the same stability
filter, so an enable never arrives ahead of its value.
