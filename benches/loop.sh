#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# loop.sh   Loop at 500 MHz as a settling run and a transistor run
# ----------------------------------------------------------------------------
# Runs under signoff as bench loop. Prints figures as "name = number".
set -euo pipefail
shopt -s inherit_errexit

root=$(pwd)
header=${SIGNOFF_HEADER:?run through signoff, which sets SIGNOFF_HEADER}
netlist=${SIGNOFF_NETLIST:?run through signoff, which sets SIGNOFF_NETLIST}
work=${SIGNOFF_DIR:?run through signoff, which sets SIGNOFF_DIR}
measure=$root/build/bin/colvane-measure
model=$root/build/bin/colvane-model
for tool in "$measure" "$model"; do
    [ -x "$tool" ] || { echo "error: $tool is missing; run make first" >&2; exit 1; }
done
command -v iverilog >/dev/null || { echo "error: iverilog is not installed" >&2; exit 1; }
for part in transistor settling; do
    [ -f "$root/benches/loop/$part.sh" ] || { echo "error: benches/loop/$part.sh is missing" >&2; exit 1; }
    source "$root/benches/loop/$part.sh"
done

# ----------------------------------------------------------------------------
# Timing of the runs
# ----------------------------------------------------------------------------
period=2e-9           # 500 MHz
first_edge=2e-9       # reference starts after the bias has settled
edge=100e-12          # reference and logic output edges
lead=25e-12           # latency file starts this long before its first reference edge
max_step=10p          # 200 steps a cycle
logic_delay=400p      # the logic's outputs follow clk_div8 by about a flip-flop's clock to output
input_delay=1p
threshold=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')
vvp=colvane_loop_cosim.vvp

loop_bench
