# Loop: the locked start's vctrl preset lost in the first half nanosecond

In the first transistor run at 250 MHz at ff_n40C_1v89 (tap 10, code 7,
locked entry, vctrl preset by `.ic` at the model's lock point of 962.7 mV),
vctrl stood at 1198 mV when startb rose at 34.8 ns. The spine then came
1863 ps ahead of the stepped reference edge instead of about 100 ps, and the
loop spent the run pulling it back. At tt_027C_1v80 the same start moved
vctrl from 1326.6 to about 1340 mV.

The wrapper holds setupb, soft, sel and cap at the presets from time zero,
but d_cosim passes its outputs on only after its 400 ps delay, and until then
the output bridges drive every pin low. setupb low puts the pump in its
SETUP pull towards vtop, and cap at code 0 shares charge onto vctrl as the
code steps to 7. A 6 ns deck of the same start showed vctrl at 1166 mV at
1 ns with the bridged pins, and 962.7 mV at 1 and 5.9 ns with the pins held
by the bench.

The transistor run now holds setupb, soft, sel and cap from the bench's own
sources at the logic's LOCKED values (as the locked-start decks of the ripple
and jitter benches do), and only startb and arm come from the logic. The
logic still enters LOCKED through locked_entry and runs its audits, and a
loss of lock shows in its trace and its locked output.
