#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# logic.sh   Reset test and model-closed scenarios of the logic
# ----------------------------------------------------------------------------
# Runs under signoff as bench logic, with no corner. Prints every scenario
# with PASS or MISS, then failures, no_fit_flagged and unknown_outputs as
# "name = number". A missed scenario is a figure, not an error.
set -euo pipefail
shopt -s inherit_errexit

root=$(pwd)
work=${SIGNOFF_DIR:?run through signoff, which sets SIGNOFF_DIR}
mkdir -p "$work"

# Parameter sets of the model
typical=$root/tests/cases/model/typical.txt
slow=$root/tests/cases/logic/slow.txt

for tool in make g++ verilator iverilog vvp; do
    command -v "$tool" > /dev/null || { echo "error: $tool is not installed" >&2; exit 1; }
done
for file in "$typical" "$slow"; do
    [ -r "$file" ] || { echo "error: $file is missing" >&2; exit 1; }
done

# One figure line, exactly once, from a log
figure() {
    local name=$1 log=$2 lines
    lines=$(grep -E "^$name = [0-9]+$" "$log" || true)
    [ "$(printf '%s\n' "$lines" | grep -c .)" = 1 ] || {
        echo "error: no single $name line in $log" >&2
        exit 1
    }
    printf '%s\n' "$lines"
}

# ----------------------------------------------------------------------------
# Build, from the sources in rtl/ and model/
# ----------------------------------------------------------------------------
if ! make -s -j2 -f mk/logic.mk logic-bench > "$work/build.log" 2>&1; then
    echo "error: make -f mk/logic.mk logic-bench failed, see $work/build.log" >&2
    tail -n 20 "$work/build.log" >&2
    exit 1
fi
bench=$root/build/bin/colvane-logic-bench
[ -x "$bench" ] || { echo "error: $bench was not built" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Icarus reset test
# ----------------------------------------------------------------------------
if ! tests/logic/reset_test.sh "$root/build/logic" > "$work/reset.log" 2>&1; then
    echo "error: tests/logic/reset_test.sh failed, see $work/reset.log" >&2
    tail -n 20 "$work/reset.log" >&2
    exit 1
fi
unknown=$(figure unknown_outputs "$work/reset.log")

# ----------------------------------------------------------------------------
# Scenarios
# ----------------------------------------------------------------------------
if ! "$bench" --typical "$typical" --slow "$slow" > "$work/scenarios.txt" 2> "$work/scenarios.err"; then
    echo "error: colvane-logic-bench stopped, see $work/scenarios.err" >&2
    tail -n 20 "$work/scenarios.err" >&2
    exit 1
fi
failures=$(figure failures "$work/scenarios.txt")
flagged=$(figure no_fit_flagged "$work/scenarios.txt")

grep -Ev '^(failures|no_fit_flagged) = ' "$work/scenarios.txt"
printf '%s\n' "$failures" "$flagged" "$unknown"
