# Loop: where the reference step of the locked start must fall

The transistor run of the loop benches enters the logic in LOCKED with vctrl
at the model's lock point, and needs the spine about 100 ps ahead of the
reference when startb rises, so that the start gate's first pulse is a DOWN
pulse that the model can follow. The first form of the run moved every
reference edge from a few nanoseconds before the entry by 100 ps. A delay
line passes a reference step to the spine one period later, so by the time
startb rose the spine edges already carried the step, and the first
comparison would have seen only the preset's own error (about 13 ps at
tt_027C_1v80).

The step now moves the first reference edge after startb and every later
one, and no earlier edge. The bench predicts that edge from the wrapper's
handover (10 ns) and the divider, which rises on every eighth reference edge
from the first, and stops with an error when startb rises next to another
edge. At tt the spine edge that the start gate took came 112.5 ps ahead of
the stepped edge, and the first pulse was a DOWN pulse (stand-in run of
benches/loop/transistor.sh on tap 7, code 4, vctrl 1326.64 mV, extracted
line, supply network).

Two reading faults turned up on the same run. colvane-measure refuses a
window whose two ends are equal, so the error of the first comparison is
read on a copy of the run that holds only its two edges. Edge times printed
with six digits were up to 0.4 ps late at 20 ns, which left the anchor edge
out of a window that started at it, so every window around one edge now
opens a quarter period early.
