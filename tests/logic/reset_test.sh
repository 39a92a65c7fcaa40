#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# reset_test.sh   Icarus reset test of colvane_logic
# ----------------------------------------------------------------------------
# Takes an optional build folder (build/rtl by default) and prints
# "unknown_outputs = N". Fails when the test cannot compile, run or report.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
build=${1:-$root/build/rtl}
mkdir -p "$build"

for tool in iverilog vvp; do
    command -v "$tool" > /dev/null || { echo "error: $tool is missing" >&2; exit 1; }
done

# Compile
cd "$root"
iverilog -g2012 -Wall -o "$build/reset_tb.vvp" -c rtl/files.f tests/logic/reset_tb.sv \
    2> "$build/reset_tb.compile.log" || { cat "$build/reset_tb.compile.log" >&2; exit 1; }

# Run
vvp -n "$build/reset_tb.vvp" > "$build/reset_tb.log" 2>&1 || { cat "$build/reset_tb.log" >&2; exit 1; }
grep '^reset test:' "$build/reset_tb.log" || true

line=$(grep -E '^unknown_outputs = [0-9]+$' "$build/reset_tb.log" || true)
[ "$(printf '%s\n' "$line" | grep -c .)" = 1 ] || {
    echo "error: no single unknown_outputs line in $build/reset_tb.log" >&2
    exit 1
}
echo "$line"
