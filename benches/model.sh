#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# model.sh   Block parameters, then the model's range sweep
# ----------------------------------------------------------------------------
# Runs under signoff as bench model: SIGNOFF_HEADER, SIGNOFF_NETLIST and
# SIGNOFF_DIR come from the command. Prints figures as "name = number".
set -euo pipefail

root=$(pwd)
: "${SIGNOFF_HEADER:?run through signoff, which sets SIGNOFF_HEADER}"
: "${SIGNOFF_NETLIST:?run through signoff, which sets SIGNOFF_NETLIST}"
work=${SIGNOFF_DIR:?run through signoff, which sets SIGNOFF_DIR}
model=$root/build/bin/colvane-model
[ -x "$model" ] || { echo "error: $model is missing; run make first" >&2; exit 1; }

params=$work/params.txt
rm -f "$params"

# ----------------------------------------------------------------------------
# Block benches
# ----------------------------------------------------------------------------
if ! "$root/benches/characterise.sh" "$params" > "$work/characterise.log" 2>&1; then
    echo "error: benches/characterise.sh failed, see $work/characterise.log" >&2
    tail -n 20 "$work/characterise.log" >&2
    exit 1
fi
[ -s "$params" ] || { echo "error: benches/characterise.sh wrote no $params" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------
if ! "$model" sweep "$params" > "$work/sweep.txt" 2> "$work/sweep.err"; then
    echo "error: colvane-model sweep failed" >&2
    cat "$work/sweep.err" >&2
    exit 1
fi
cat "$work/sweep.txt"

for figure in false_locks relock_failures lock_cycles bandwidth_min_pct bandwidth_max_pct; do
    grep -q "^$figure = " "$work/sweep.txt" || { echo "error: the sweep printed no $figure" >&2; exit 1; }
done
