#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# logic.sh   Reset test and model-closed scenarios of the logic
# ----------------------------------------------------------------------------
# Runs under signoff as bench logic, with no corner. Prints every scenario
# with PASS or MISS, then failures, no_fit_flagged and unknown_outputs as
# "name = number". A missed scenario is a figure, not an error. failures
# counts the model-closed scenarios and the checks of the loop bench's
# wrapper, one for each entry.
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
# Loop bench's wrapper at entries 0, 1 and 2, which stops pclk once its
# presets are loaded
# ----------------------------------------------------------------------------
cosim=$root/build/logic/cosim_tb.vvp
mkdir -p "$(dirname "$cosim")"
if ! iverilog -g2012 -s cosim_tb -o "$cosim" "$root/benches/cosim/colvane_loop_cosim.sv" \
        $(sed "s|^|$root/|" "$root/rtl/files.f") "$root/tests/logic/cosim_tb.sv" > "$work/cosim.log" 2>&1 ||
    ! vvp -n "$cosim" >> "$work/cosim.log" 2>&1; then
    echo "error: the wrapper check did not run, see $work/cosim.log" >&2
    tail -n 20 "$work/cosim.log" >&2
    exit 1
fi
grep -q '^cosim check: \(pass\|miss\)$' "$work/cosim.log" || {
    echo "error: the wrapper check gave no verdict, see $work/cosim.log" >&2
    exit 1
}
cosim_errors=$(grep -c '^cosim: error' "$work/cosim.log" || true)
cosim_missed=0
cosim_lines=()
for entry in 0 1 2; do
    verdict=$(grep -E "^cosim check: entry $entry (pass|miss)  " "$work/cosim.log" || true)
    [ "$(printf '%s\n' "$verdict" | grep -c .)" = 1 ] || {
        echo "error: no single verdict of entry $entry in $work/cosim.log" >&2
        exit 1
    }
    summary=${verdict#cosim check: entry $entry ????  }
    if [[ $verdict == "cosim check: entry $entry pass  "* ]] && [ "$cosim_errors" = 0 ]; then
        cosim_lines+=("$(printf '%-28s PASS  %s' "cosim_wrapper_entry_$entry" "$summary")")
    else
        cosim_missed=$(( cosim_missed + 1 ))
        cosim_lines+=("$(printf '%-28s MISS  %s, %s wrapper error lines' "cosim_wrapper_entry_$entry" "$summary" \
            "$cosim_errors")")
    fi
done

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
printf '%s\n' "${cosim_lines[@]}"
echo "failures = $(( ${failures#failures = } + cosim_missed ))"
printf '%s\n' "$flagged" "$unknown"
