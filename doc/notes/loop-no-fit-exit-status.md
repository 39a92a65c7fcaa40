# Loop: the no_fit outcome ended with status 1 or 0 by chance

When VERIFY accepts no tap, the whole-acquisition bench prints locked = 0 and
ends with status 0, because no_fit is a result and not a failed run. Its exit
trap stops the model's characterisation, which runs beside the transistor
decks, with `pkill -P` on its process and then `kill`. pkill returns 1 when
the characterisation has no child at that moment, and under `set -e` that
status ended the trap and the bench with status 1. The same stand-in run (an
ngspice that records each deck and rejects every VERIFY try) ended with status
0 in one run and 1 in another.

Both commands of the trap now end in `|| true`, and three stand-in runs of
the no_fit path at tt_027C_1v80 ended with status 0 and the same output.
